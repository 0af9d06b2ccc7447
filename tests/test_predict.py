"""Prediction formulas against hand calculations, and against the simulated figures of the first cut."""

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from ophel_sizer import equations, predict, spice

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "specs" / "biquad.json"
FIRST_CUT = ROOT / "tests" / "cases" / "first_cut.json"
BUILT = ROOT / "build" / "tables"


def record():
    return json.loads(RECORD.read_text())


def first_cut():
    """The hand first cut with the ideal 8.30 pF capacitors of its biquad probe (architecture, Dynamic range)."""
    rec = json.loads(FIRST_CUT.read_text())
    rec["targets"] = {"f0_hz": 1e6, "q": 1.0, "range_hz": [0.5e6, 2e6], "idd_a": 200e-6, "input_peak_a": 5e-6, "k": 1}
    rec["capacitors"] = {"c1": 8.3e-12, "c2": 8.3e-12, "c1_plates": {"side_um": 20.0, "count": 1},
                         "c2_plates": {"side_um": 20.0, "count": 1}}
    return rec


def device(**values):
    base = dict(model="nfet_01v8", w=1.0, l=1.0, current=1e-6, vgs=0.7, vdsat=0.1, gm=20e-6, gds=1e-7,
                cgg=1e-15, sth=1e-25, sfl10k=1e-23, sfl100k=1e-24)
    base.update(values)
    return predict.Device(**base)


# TRANSCONDUCTOR UNIT

def unit(k_param=None, gm=12e-6, gms=14e-6, r=100e3):
    gm_unit = gm / (1 + gms * r / 2)
    side = device(current=0.4375e-6)
    tail = device(current=0.875e-6)
    return predict.Unit("tt", side, 2, gm, gms, r, 0.35, tail, k_param or gm_unit ** 2 / (2 * 0.875e-6))


def test_unit_gm_is_gm_over_one_plus_gms_r_over_two():
    u = unit()
    assert u.gm_unit == pytest.approx(12e-6 / (1 + 14e-6 * 100e3 / 2), rel=1e-12)
    assert u.x == pytest.approx(0.7)


def test_cell_gm_is_k_is_square_root_and_grows_with_the_units():
    u = unit()
    assert predict.transconductance(u, 1) == pytest.approx(u.gm_unit, rel=1e-12)
    assert predict.transconductance(u, 8) == pytest.approx(8 * u.gm_unit, rel=1e-12)


def test_k_two_times_too_large_gives_root_two_in_gm():
    u, doubled = unit(), unit(k_param=2 * unit().k_param)
    assert predict.transconductance(doubled, 8) / predict.transconductance(u, 8) == pytest.approx(math.sqrt(2))


# NOISE DENSITIES AND TRANSFERS

def test_noise_density_meets_the_table_points_and_follows_their_slope():
    d = device()
    assert d.noise(1e4) == pytest.approx(d.sth + d.sfl10k)
    assert d.noise(1e5) == pytest.approx(d.sth + d.sfl100k)
    assert d.flicker(1e6) == pytest.approx(d.sfl100k / 10, rel=1e-9)


def test_node_transfers_by_hand():
    g, f0 = 50e-6, 1e6
    c = g / (2 * math.pi * f0)
    f = np.array([1e3, f0])
    t = predict.node_transfers(f, {"gm1": g, "gm2": g, "c1": c, "c2": c})
    lp = t["in"]
    assert abs(lp[0]) == pytest.approx(1, rel=1e-5)
    assert abs(t["lp"][1]) == pytest.approx(1, rel=1e-9)
    # a current into z1 is referred to the input by 1 + s C2 / Gm2, |1 + j| at f0 for Q = 1
    assert abs(t["z1"][1] / lp[1]) == pytest.approx(math.sqrt(2), rel=1e-6)
    # a voltage at BOTA1's input is referred by s C1 (1 + s C2 / Gm2), Gm1 |j (1 + j)| at f0
    block = equations.read_netlist()
    v1 = predict.voltage_transfer(block, "z1", t, g)
    assert abs(v1[1] / lp[1]) == pytest.approx(g * math.sqrt(2), rel=1e-6)


def test_voltage_transfer_needs_every_inner_node():
    block = equations.read_netlist()
    with pytest.raises(predict.PredictError, match="no transfer from node"):
        predict.voltage_transfer(block, "z1", {"lp": np.ones(1)}, 1e-6)


# BIQUAD RESPONSE

def test_ideal_response_by_hand():
    g, f0 = 50e-6, 1e6
    c = g / (2 * math.pi * f0)
    figures = predict.response_figures(g, g, c, c)
    assert figures["f0_hz"] == pytest.approx(f0, rel=2e-3)
    assert figures["q"] == pytest.approx(1.0, rel=5e-3)
    assert figures["bw_hz"] == pytest.approx(g / c / (2 * math.pi), rel=5e-3)


def test_ideal_response_at_q_2_by_hand():
    g, f0 = 50e-6, 1e6
    c1 = g / (2 * math.pi * f0)
    figures = predict.response_figures(2 * g, g, c1, 2 * c1)
    assert figures["f0_hz"] == pytest.approx(f0, rel=2e-3)
    assert figures["q"] == pytest.approx(2.0, rel=5e-3)


def test_excess_phase_raises_q():
    g, f0 = 50e-6, 1e6
    c = g / (2 * math.pi * f0)
    pole = 2 * math.pi * 30e6
    ideal = predict.response_figures(g, g, c, c)
    slowed = predict.response_figures(g, g, c, c, gain1=lambda s: predict.bota_gain(s, pole, pole),
                                      gain2=lambda s: predict.bota_gain(s, pole, pole))
    assert slowed["q"] > ideal["q"] * 1.01


def test_bota_gain_phase_by_hand():
    pole = 2 * math.pi * 10e6
    s = 2j * math.pi * 1e6
    # a PMOS pole whole and an NMOS pole on half the current: atan(0.1) + atan(0.1) / 2, nearly
    phase = -math.degrees(np.angle(predict.bota_gain(s, pole, pole)))
    assert phase == pytest.approx(math.degrees(math.atan(0.1)) * 1.5, rel=0.02)
    assert -math.degrees(np.angle(predict.bota_gain(s, pole, 1e30))) == pytest.approx(math.degrees(math.atan(0.1)))


# SUPPLY

def test_supply_of_the_record_by_hand():
    rec = record()
    unit_a = rec["bias"]["unit_n"]["current_ua"] * 1e-6
    ib = 4 * unit_a
    ibias = rec["bias"]["ibias_ua"] * 1e-6
    code = rec["transconductor"]["code_1mhz"]
    side = code * unit_a
    # the amplifier tail: four fixed units and those of the code's groups (code 8: the group of 8, 4 units),
    # and one unit into the floor's replica stack
    assert code == 8
    amp = (4 + 4 + 1) * unit_a
    # cfta1: bias lines ibias + 3 units; follower IB, amp tail, one feeder and one copy;
    # transconductor: two loads at a side current each, four PMOS copies and three NMOS diode feeders
    cfta1 = ibias + 3 * unit_a + (ib + amp + ib + ib) + (2 * side + 7 * side)
    # cfta2: two feeders and four copies; four PMOS copies and two NMOS diode feeders
    cfta2 = ibias + 3 * unit_a + (ib + amp + 2 * ib + 4 * ib) + (2 * side + 6 * side)
    blocks = predict.supply(rec, code)
    cells_total = sum(v for k, v in blocks.items() if k.startswith("cfta"))
    assert cells_total == pytest.approx(cfta1 + cfta2, rel=1e-12)
    assert blocks["constant-gm reference"] == pytest.approx(2 * ibias)


@pytest.mark.parametrize("flip", [False, True])
def test_largest_share_in_either_order(flip):
    shares = {"cfta1 xp_lp copy and its NMOS mirror": 0.3, "cfta2 follower input and IB": 0.1}
    items = list(shares.items())[::-1] if flip else list(shares.items())
    assert predict.largest(dict(items)) == ("cfta1 xp_lp copy and its NMOS mirror", 0.3)


@pytest.mark.parametrize("flip", [False, True])
def test_worst_one_percent_level_in_either_order(flip):
    levels = {"tt": {"level_a": 10e-6}, "ss": {"level_a": 8e-6}, "ss_cold": {"level_a": 9e-6}}
    items = list(levels.items())[::-1] if flip else list(levels.items())
    assert predict.worst_level(dict(items)) == ("ss", 8e-6)


# THE FIRST CUT AGAINST ITS SIMULATED FIGURES
# The hand first cut was simulated as a biquad at tt with ideal 8.30 pF and ideal bias
# (architecture, "Dynamic range"): 27.8 nA rms of input noise with the res_xhigh_po body added,
# 10.3 uA peak at 1 % THD and -56.2 dB of low-pass THD at 5 uA peak.

def test_first_cut_noise_against_its_biquad_probe():
    rec = first_cut()
    response = predict.response(rec, 8, "tt", BUILT)
    band = predict.noise(rec, 8, response["c1_f"], response["c2_f"], response["f0_hz"], folder=BUILT)
    assert band["rms_a"] == pytest.approx(27.8e-9, rel=0.30)
    # the NMOS output mirrors of the transconductors held 71 % of it
    mirrors = sum(v for k, v in band["shares"].items() if "copy and its NMOS mirror" in k)
    assert 0.5 < mirrors < 0.85


def test_first_cut_one_percent_level_against_its_biquad_probe():
    level = predict.one_percent(first_cut(), 8, "tt", BUILT)
    assert level["loop_a"] == pytest.approx(10.3e-6, rel=0.15)
    # open loop, the unit alone would reach 1 % well below what the loop carries
    assert level["open_loop_a"] < level["loop_a"]


def test_first_cut_low_pass_thd_against_its_biquad_probe():
    thd = predict.loop_distortion(first_cut(), 8, 5e-6, "tt", BUILT)
    assert 20 * math.log10(thd) == pytest.approx(-56.2, abs=3.0)


def test_distortion_grows_with_the_input():
    rec = first_cut()
    low, high = (predict.loop_distortion(rec, 8, a, "tt", BUILT) for a in (2e-6, 8e-6))
    assert low < high


def test_unit_transfer_is_odd_and_rising():
    rec = record()
    lv = predict.levels(rec, "tt", rec["transconductor"]["code_1mhz"], BUILT)
    transfer = predict.unit_transfer(rec, "tt", lv.drain, BUILT)
    assert np.all(np.diff(transfer.vd) > 0)
    assert transfer.vd[0] == pytest.approx(-transfer.vd[-1], rel=0.05)


def test_missing_sections_are_refused(tmp_path, capsys):
    rec = record()
    del rec["capacitors"]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(rec))
    assert predict.main([str(path), "--folder", str(BUILT)]) == 1
    assert "no capacitors section" in capsys.readouterr().err


def test_garbled_record_is_refused(tmp_path, capsys):
    path = tmp_path / "garbled.json"
    path.write_text('{"status": "cut short", "levels": {')
    assert predict.main([str(path)]) == 1
    assert "not JSON" in capsys.readouterr().err


def test_harmonics_refuse_an_input_beyond_the_unit_range():
    rec = record()
    lv = predict.levels(rec, "tt", rec["transconductor"]["code_1mhz"], BUILT)
    transfer = predict.unit_transfer(rec, "tt", lv.drain, BUILT)
    with pytest.raises(predict.PredictError, match="leaves the unit's range"):
        predict.harmonics(transfer, 2 * transfer.vd[-1])


# ONE UNIT AGAINST A SECOND SIMULATION

def test_pair_unit_against_a_direct_run(tmp_path):
    """One unit of the record with ideal tails, its drains at the predicted level: Gm from an AC run."""
    rec = record()
    code = rec["transconductor"]["code_1mhz"]
    lv, unit = predict.cell_unit(rec, "cfta1", code, "tt", BUILT)
    pair, degeneration = rec["transconductor"]["pair"], rec["transconductor"]["degeneration"]
    current = rec["bias"]["unit_n"]["current_ua"] * 1e-6
    vref = rec["levels"]["vref"]
    kit = spice.find_kit()
    device = f"sky130_fd_pr__{pair['model']} W={pair['w']:g} L={pair['l']:g} nf=1"
    lines = ["* one transconductor unit", kit.lib_line("tt"),
             f"vz z 0 {vref} ac 1", f"vr vref 0 {vref}", f"vda da 0 {lv.drain:.4f}", f"vdb db 0 {lv.drain:.4f}",
             f"xa1 da z sa 0 {device}", f"xa2 da z sa 0 {device}",
             f"xb1 db vref sb 0 {device}", f"xb2 db vref sb 0 {device}",
             f"xr sa sb 0 sky130_fd_pr__{degeneration['model']} l={degeneration['l']:g} mult=1",
             f"ita sa 0 {current:g}", f"itb sb 0 {current:g}",
             ".control", "set num_threads=1", "op", "let source_v = v(sa)", "print source_v",
             "ac lin 1 1e5 1e5", "let gm_us = (real(i(vdb)) - real(i(vda))) * 1e6", "print gm_us",
             f"echo {spice.DONE}", ".endc", ".end"]
    direct = spice.run("\n".join(lines) + "\n", tmp_path, name="unit", values=["gm_us", "source_v"]).values
    assert unit.gm_unit * 1e6 == pytest.approx(direct["gm_us"], rel=0.02)
    assert unit.source == pytest.approx(direct["source_v"], abs=0.01)


# ALLOCATION

def rising(codes_per_mhz=8.2, offset=0.0):
    return lambda code: (code + offset) / codes_per_mhz * 1e6


@pytest.mark.parametrize("f0, expected", [
    (rising(8.2), 8),                                       # 0.976 and 1.098 MHz: 8 nearer in log
    (lambda code: {7: 0.9e6, 8: 1.12e6}.get(code, code * 1.1e5 if code < 7 else code * 1.4e5), 7),  # 0.9 nearer than 1.12 in log
    (lambda code: 1e6 * (0.5 if code < 10 else 2.0), 9),    # log tie: 0.5 and 2.0 MHz, the lower code
    (rising(1.0), 1),                                       # code 1 reaches 1 MHz exactly
])
def test_nearest_code_in_log(f0, expected):
    assert predict.nearest_code(f0, 31, 1e6) == expected


@pytest.mark.parametrize("f0", [rising(40.0), rising(0.9)])
def test_no_code_reaches_the_target(f0):
    assert predict.nearest_code(f0, 31, 1e6) is None


@pytest.mark.parametrize("totals, expected", [({"tt": 181.6e-6, "ss": 211.3e-6, "ff": 152.0e-6}, "ss"),
                                              ({"ff": 152.0e-6, "ss": 211.3e-6, "tt": 181.6e-6}, "ss"),
                                              ({"tt": 211.4e-6, "ss": 211.3e-6}, "tt"),
                                              ({"ss": 211.3e-6, "tt": 211.4e-6}, "tt")])
def test_worst_supply_corner_in_either_order(totals, expected):
    assert predict.worst_supply(totals) == (expected, totals[expected])


@pytest.mark.parametrize("blocks", [{"a": 3.0, "b": 9.0, "c": 1.0, "d": 5.0}, {"d": 5.0, "c": 1.0, "b": 9.0, "a": 3.0}])
def test_largest_consumers_in_either_order(blocks):
    assert predict.largest_consumers(blocks) == [("b", 9.0), ("d", 5.0), ("a", 3.0)]


def signoff_codes():
    """The code of the 1 MHz setting at each corner, from the sign-off results table of the biquad note."""
    for line in (ROOT / "doc" / "biquad.md").read_text().splitlines():
        if line.startswith("| `biquad_code_1mhz` |"):
            cells = [cell.strip() for cell in line.split("|")[2:5]]
            return dict(zip(("tt", "ss", "ff"), (int(cell) for cell in cells)))
    raise AssertionError("the biquad note has no biquad_code_1mhz row")


def test_allocation_takes_the_codes_that_signoff_found():
    allocated = predict.allocation(record(), BUILT)
    assert {corner: e["code"] for corner, e in allocated["corners"].items()} == signoff_codes()
    assert allocated["worst_corner"] == "ss"
    ss = allocated["corners"]["ss"]
    assert allocated["worst_a"] == pytest.approx(sum(predict.supply(record(), ss["code"], "ss", BUILT).values()))


def test_allocation_without_a_1mhz_code_fails():
    rec = record()
    rec["capacitors"]["c1"] *= 40
    rec["capacitors"]["c2"] *= 40
    with pytest.raises(predict.PredictError, match="no IS code reaches 1 MHz at tt"):
        predict.allocation(rec, BUILT)


@pytest.mark.parametrize("code, units", [(1, 4), (2, 5), (8, 8), (10, 9), (16, 12), (31, 19)])
def test_amplifier_tail_units_by_hand(code, units):
    assert predict.amp_tail_units(record(), code) == units


def test_amplifier_tail_without_code_units_is_the_fixed_tail():
    rec = record()
    del rec["follower"]["amp"]["code_tail_units"]
    assert predict.amp_tail_units(rec, 31) == rec["follower"]["amp"]["tail_units"]


@pytest.mark.parametrize("code, active", [(15, False), (16, True), (31, True)])
def test_lead_zero_only_where_the_lead_bit_is_set(code, active):
    rec = record()
    found = predict.lead_zero(rec, "cfta1", code, "tt", BUILT)
    if not active:
        assert found is None
        return
    # 1 / (R C) with R from the table's sheet and end resistance and C the drawn plates at tt
    resistor = predict.passives("tt", BUILT)["res_high_po_0p35"]
    ohms = resistor["ohm_per_um"] * rec["capacitors"]["lead"]["resistor"]["l"] + resistor["end_ohm"]
    assert found == pytest.approx(1 / (ohms * rec["capacitors"]["c1"]), rel=1e-9)
    assert 1.0e3 < ohms < 2.5e3


def test_lead_lowers_the_q_at_a_code_of_the_lead_bit():
    rec = record()
    without = copy.deepcopy(rec)
    del without["capacitors"]["lead"]
    with_lead = predict.response(rec, 24, "tt", BUILT)["q"]
    plain = predict.response(without, 24, "tt", BUILT)["q"]
    assert with_lead < 0.95 * plain
    assert predict.response(rec, 8, "tt", BUILT)["q"] == pytest.approx(
        predict.response(without, 8, "tt", BUILT)["q"], rel=1e-12)
