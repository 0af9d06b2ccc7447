"""Sizing steps against hand calculations and second simulations, and the tool's refusals."""

import copy
import json
import math
from pathlib import Path

import pytest

from ophel_sizer import cells, lookup, predict, sizing, spice, tables

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "specs" / "biquad.json"
BUILT = ROOT / "build" / "tables"


def record():
    return json.loads(RECORD.read_text())


def built_folder():
    assert (BUILT / "tt.npz").is_file(), f"{BUILT / 'tt.npz'} is missing: run make tables first"
    return BUILT


# CAPACITORS FROM THE EQUATIONS

def test_capacitors_at_q_1_are_gm_over_two_pi_f0():
    c1, c2 = sizing.capacitors(52e-6, 52e-6, 1e6, 1.0)
    assert c1 == pytest.approx(52e-6 / (2 * math.pi * 1e6), rel=1e-9)
    assert c2 == pytest.approx(c1, rel=1e-9)


@pytest.mark.parametrize("gm1, gm2, c1_hand, c2_hand", [
    # Q^2 = Gm1 C2 / (Gm2 C1) and w0^2 = Gm1 Gm2 / (C1 C2), solved by hand for Q = 2
    (100e-6, 50e-6, 50e-6 / (2 * math.pi * 1e6), 2 * 50e-6 / (2 * math.pi * 1e6)),
    (50e-6, 100e-6, 50e-6 / (2 * 2 * math.pi * 1e6), 8 * 50e-6 / (2 * 2 * math.pi * 1e6)),
])
def test_capacitors_at_q_2_with_unequal_gm_in_both_orders(gm1, gm2, c1_hand, c2_hand):
    c1, c2 = sizing.capacitors(gm1, gm2, 1e6, 2.0)
    assert c1 == pytest.approx(c1_hand, rel=1e-9)
    assert c2 == pytest.approx(c2_hand, rel=1e-9)


def test_plates_hand_calculation():
    mim = predict.passives("tt", built_folder())["cap_mim_m3_1"]
    found = sizing.plates(8.779e-12, "tt", built_folder())
    assert found["count"] == 5
    side = math.sqrt(8.779e-12 / 5 / mim["f_per_um2"]) - mim["edge_um"]
    assert found["side_um"] == pytest.approx(side, abs=0.006)
    assert found["side_um"] <= sizing.PLATE_MAX_UM


def test_plate_count_steps_just_past_one_full_plate():
    full = predict.mim_capacitance(sizing.PLATE_MAX_UM, 1, "tt", built_folder())
    assert sizing.plates(full * 0.999, "tt", built_folder())["count"] == 1
    assert sizing.plates(full * 1.001, "tt", built_folder())["count"] == 2


# CURRENT, UNITS AND CODE

def test_class_a_current_and_unit_current_hand_calculation():
    tail_is = sizing.class_a_current(5e-6)
    assert tail_is == pytest.approx(5e-6 / 0.36)
    # 13.9 uA over 2 sides and 8 units is 0.868 uA, which the 0.025 uA grid takes to 0.875 uA
    assert sizing.unit_current(tail_is, 8) == pytest.approx(0.875e-6)


def test_code_order_starts_at_the_target_code():
    assert sizing.code_order(31)[:5] == [8, 7, 9, 6, 10]
    assert sorted(sizing.code_order(31)) == list(range(1, 32))


RATIOS = {"tt": 1.0, "ss": 0.8, "ff": 1.3}


def test_range_is_covered_by_hand():
    # code 31 at ss: 31 / 8 x 0.8 MHz = 3.1 MHz >= 2.2 MHz; code 1 at ff: 1.3 / 8 MHz <= 0.455 MHz
    assert sizing.covers(1e6, 8, 31, RATIOS, (0.5e6, 2e6))


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_top_code_just_past_the_range_fails_in_either_order(order):
    slow = 2e6 * sizing.RANGE_MARGIN * 8 / (31 * 1e6)
    for factor, expected in ((1.001, True), (0.999, False)):
        ratios = {"tt": 1.0, "ss": slow * factor, "ff": 1.3}
        assert sizing.covers(1e6, 8, 31, {c: ratios[c] for c in order}, (0.5e6, 2e6)) is expected


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_lowest_code_just_past_the_range_fails_in_either_order(order):
    fast = 0.5e6 / sizing.RANGE_MARGIN * 8 / 1e6
    for factor, expected in ((0.999, True), (1.001, False)):
        ratios = {"tt": 1.0, "ss": 0.8, "ff": fast * factor}
        assert sizing.covers(1e6, 8, 31, {c: ratios[c] for c in order}, (0.5e6, 2e6)) is expected


# PICKERS

@pytest.mark.parametrize("flip", [False, True])
def test_window_takes_the_highest_low_and_the_lowest_high_in_either_order(flip):
    lows = [(0.70, "MPOC_z"), (0.55, "MIBC")]
    highs = [(0.90, "MPOC_z"), (0.82, "MIBC")]
    if flip:
        lows, highs = lows[::-1], highs[::-1]
    bound = predict.window(lows, highs)
    assert (bound.low, bound.low_by, bound.high, bound.high_by) == (0.70, "MPOC_z", 0.82, "MIBC")
    assert bound.room == pytest.approx(0.12)


@pytest.mark.parametrize("flip", [False, True])
def test_mirror_choice_is_the_shortest_within_the_settled_noise_in_either_order(flip):
    results = [(1.0, "a", 1.4, 24e-9), (2.0, "b", 2.1, 21.4e-9), (3.0, "c", 3.4, 20.7e-9), (4.0, "d", 5.1, 20.4e-9)]
    if flip:
        results = results[::-1]
    chosen, best = sizing.settled(results)
    assert best == 20.4e-9
    assert chosen[0] == 2.0
    # just past the settled bound, the next length is taken
    tight = [(2.0, "b", 2.1, 20.4e-9 * sizing.NOISE_SETTLED * 1.001), (3.0, "c", 3.4, 20.5e-9), (4.0, "d", 5.1, 20.4e-9)]
    assert sizing.settled(tight[::-1] if flip else tight)[0][0] == 3.0


# BIAS REFERENCE AGAINST A SECOND SIMULATION

def test_reference_resistor_against_a_direct_run(tmp_path):
    """I R = VGS(diode) - VGS(wide device at VSB = I R): the wide device's source level from ngspice.

    The diode takes the bias current, and the wide device, with its gate on the diode, sinks the
    same current into a current source, so its source settles at I R of the core.
    """
    rec = record()
    unit = rec["bias"]["unit_n"]
    current = rec["bias"]["ibias_ua"] * 1e-6
    units = round(current / (unit["current_ua"] * 1e-6))
    ratio = rec["bias"]["reference"]["ratio"]
    top = 1.8 - predict.diode(rec["bias"]["unit_p"], current / units, "tt", built_folder()).vgs
    kit = spice.find_kit()
    lines = ["* constant-gm core source level", kit.lib_line("tt"), f"ib1 0 d1 {current:g}", f"ib2 s2 0 {current:g}",
             f"vtop d2 0 {top:g}"]
    # each device is a unit device repeated, as the layout draws it
    for k in range(units):
        lines.append(f"xa{k} d1 d1 0 0 sky130_fd_pr__{unit['model']} W={unit['w']:g} L={unit['l']:g} nf=1")
    for k in range(units * ratio):
        lines.append(f"xb{k} d2 d1 s2 0 sky130_fd_pr__{unit['model']} W={unit['w']:g} L={unit['l']:g} nf=1")
    lines += [".control", "set num_threads=1", "op", f"let r_ohm = v(s2) / {current:g}", "print r_ohm",
              f"echo {spice.DONE}", ".endc", ".end"]
    direct = spice.run("\n".join(lines) + "\n", tmp_path, name="reference", values=["r_ohm"]).values["r_ohm"]
    assert predict.reference_resistor(rec, "tt", built_folder()) == pytest.approx(direct, rel=0.03)


# THE PAPER'S DESIGN POINT

def test_paper_design_point_is_infeasible():
    point = sizing.paper_point(10e6, 20e-6, 10e-12, folder=built_folder())
    assert point["gm_s"] == pytest.approx(628.3e-6, rel=1e-3)
    assert point["gm_id_needed"] == pytest.approx(62.8, rel=1e-3)
    assert not point["feasible"]
    assert point["gm_id_largest"] < 50


def test_paper_design_point_is_refused_on_the_command_line(capsys, tmp_path):
    out = tmp_path / "never.json"
    status = sizing.main(["--f0", "10e6", "--q", "1", "--range", "5e6", "20e6", "--idd", "200e-6",
                          "--input-peak", "5e-6", "--tail-is", "20e-6", "--capacitance", "10e-12",
                          "--out", str(out), "--folder", str(built_folder())])
    err = capsys.readouterr().err
    assert status == 1
    assert "infeasible" in err and "gm/ID = 62.8 /V" in err and "at most" in err
    assert not out.exists()


# REFUSALS

@pytest.mark.parametrize("q", [0.0, -1.0, float("nan")])
def test_q_of_zero_or_negative_is_refused(q):
    with pytest.raises(sizing.SizingError, match="Q = "):
        sizing.size(sizing.Targets(1e6, q, (0.5e6, 2e6), 200e-6, 5e-6), built_folder())


def test_f0_outside_the_tuning_range_is_refused():
    with pytest.raises(sizing.SizingError, match="must hold f0"):
        sizing.size(sizing.Targets(3e6, 1.0, (0.5e6, 2e6), 200e-6, 5e-6), built_folder())


@pytest.mark.parametrize("f0", [200e6, 5e3])
def test_f0_outside_what_the_tables_allow_is_refused(f0):
    with pytest.raises(sizing.SizingError, match="outside the 0.5 to 50 pF"):
        sizing.size(sizing.Targets(f0, 1.0, (f0 / 2, f0 * 2), 200e-6, 5e-6), built_folder())


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(lookup.LookUpError, match="no such table; run make tables"):
        sizing.size(sizing.Targets(1e6, 1.0, (0.5e6, 2e6), 200e-6, 5e-6), tmp_path)


def test_one_fixed_design_value_alone_is_refused(capsys):
    status = sizing.main(["--f0", "1e6", "--q", "1", "--range", "0.5e6", "2e6", "--idd", "200e-6",
                          "--input-peak", "5e-6", "--tail-is", "20e-6"])
    assert status == 1
    assert "needs both --tail-is and --capacitance" in capsys.readouterr().err


# THE COMMITTED RECORD

def test_committed_record_names_its_generator_and_command():
    rec = record()
    assert rec["generator"]["tool"] == "ophel-sizer size"
    assert rec["generator"]["command"] == ("ophel-sizer size --f0 1e+06 --q 1 --range 500000 2e+06 --idd 0.0002 "
                                           "--input-peak 5e-06")
    assert rec["status"].startswith("generated by ophel-sizer size")
    cells.check_record(rec)


def test_committed_record_holds_its_capacitors_in_farads():
    caps = record()["capacitors"]
    assert 1e-12 < caps["c1"] < 50e-12 and 1e-12 < caps["c2"] < 50e-12
    for index in ("1", "2"):
        plates = caps[f"c{index}_plates"]
        drawn = predict.mim_capacitance(plates["side_um"], plates["count"], "tt", built_folder())
        assert caps[f"c{index}"] == pytest.approx(drawn, rel=1e-4)


def test_record_mirrors_keep_their_aspect():
    mirror = record()["transconductor"]["mirror_n"]
    assert mirror["w"] / mirror["l"] >= sizing.MIRROR_ASPECT


def test_record_with_a_cell_scale_builds_k_times_the_units():
    rec = copy.deepcopy(record())
    rec["cells"]["cfta1"]["scale"] = 2
    pair = [d for d in cells.build(rec, "cfta1")["devices"] if d["name"].startswith(("MA1_", "MA2_", "MB1_", "MB2_"))]
    assert len(pair) == 2 * 4 * 31


# CASCODE WINDOW

def test_committed_cascode_bias_sits_inside_its_window_at_every_corner():
    rec = record()
    code = rec["transconductor"]["code_1mhz"]
    peak = rec["targets"]["input_peak_a"]
    for kind, key in (("p", "cascode_bias_p"), ("n", "cascode_bias_n")):
        assert sizing.cascode_margin(rec, kind, rec["bias"][key], code, peak, built_folder()) >= -1e-4


def test_a_larger_peak_narrows_the_pmos_window():
    rec = record()
    code = rec["transconductor"]["code_1mhz"]
    small, _ = predict.cascode_bounds(rec, "ss", code, 2e-6, built_folder())
    large, _ = predict.cascode_bounds(rec, "ss", code, 10e-6, built_folder())
    assert large.low > small.low and large.low_by == "MPOC_z"
    assert large.room < small.room


# SUPPLY BUDGET

@pytest.fixture(scope="module")
def worst_supply():
    return predict.allocation(record(), BUILT)["worst_a"]


def test_budget_just_below_the_need_names_the_shortfall_and_the_largest_consumers(worst_supply):
    lines = sizing.budget_step(record(), worst_supply - 0.1e-6, BUILT).lines
    assert lines[0].startswith("at the 1 MHz setting of ss, code 10,")
    assert lines[-1] == ("over it by 0.10 uA; the largest consumers are cfta1 transconductor 78.75 uA, "
                         "cfta2 transconductor 70.00 uA, cfta2 follower 33.25 uA")


def test_budget_just_above_the_need_is_met(worst_supply):
    lines = sizing.budget_step(record(), worst_supply + 0.1e-6, BUILT).lines
    assert lines[-1].startswith("total ") and "over it" not in " ".join(lines)


# LEAD RESISTOR

def targets():
    return sizing.Targets(f0_hz=1e6, q=1.0, range_hz=(0.5e6, 2e6), idd_a=200e-6, input_peak_a=5e-6)


def lead_of(c_farad):
    rec = record()
    rec["capacitors"]["c1"] = rec["capacitors"]["c2"] = c_farad
    return sizing.lead_step(rec, targets(), built_folder(), sizing.Step("lead")), rec


def test_lead_resistor_takes_the_least_length_where_the_lead_needs_less():
    # tan(10 deg) / (2 pi 2.2 MHz 9.43 pF) is about 1.35 kohm, below the 0.51 um resistor
    lead, _ = lead_of(record()["capacitors"]["c1"])
    assert lead["resistor"] == {"model": "res_high_po_0p35", "l": 0.51}
    assert lead["bit"] == 4


@pytest.mark.parametrize("c_farad", [3e-12, 2e-12])
def test_lead_resistor_from_the_lead_equation_above_the_least_length(c_farad):
    lead, _ = lead_of(c_farad)
    resistor = predict.passives("tt", built_folder())["res_high_po_0p35"]
    needed = math.tan(math.radians(sizing.LEAD_DEG)) / (2 * math.pi * 2.2e6 * c_farad)
    drawn = resistor["ohm_per_um"] * lead["resistor"]["l"] + resistor["end_ohm"]
    # rounded up to the 0.01 um grid, so at most one step above the equation's resistance
    assert needed <= drawn <= needed + resistor["ohm_per_um"] * 0.01 + 1e-6
