"""Second simulations and hand calculations against the figures of benches/cfta.sp, on the schematic netlists at tt."""

import json
import re
import tomllib
from pathlib import Path

import pytest

from ophel_sizer import benchgen, cellnet, cells, spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cfta.sp"
RECORD = ROOT / "specs" / "biquad.json"
KIT_INCLUDE = ROOT / "build" / "spice" / "kit.spice"
LEVELS_INCLUDE = ROOT / "build" / "spice" / "cfta_levels.spice"
REPLICAS_INCLUDE = ROOT / "build" / "spice" / "cfta_replicas.spice"
CELLS = {1: "cfta1", 2: "cfta2"}  # bench instance xdutN and its cell
INCLUDES = ["build/spice/kit.spice", "build/xschem/cfta1.spice", "build/xschem/cfta2.spice",
            "build/spice/cfta_levels.spice", "build/spice/cfta_replicas.spice"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def record():
    return json.loads(RECORD.read_text())


def built(path):
    assert path.exists(), f"{path} is missing: run make first"
    return path


def circuit():
    """The bench up to its control block, with absolute include paths."""
    text = BENCH.read_text()
    assert not re.search(r"^\.param vdd\s*=", text, re.M), "the bench must take vdd from signoff"
    assert re.findall(r"(?m)^\.include (\S+)$", text) == INCLUDES
    assert not re.search(r"(?im)^\.lib\b", text), "the bench must take the kit through build/spice/kit.spice"
    title, _, rest = text.partition("\n")
    head = title + "\n.param vdd=1.8\n" + rest[:rest.index(".control")]
    for name in INCLUDES:
        head = head.replace(f".include {name}\n", f".include {built(ROOT / name)}\n")
    return head


def run(folder, deck):
    """Every `name = number` line of a clean run, which spice.run judges line by line."""
    result = spice.run(deck, folder, name="deck")
    figures = {}
    for line in result.log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    text = BENCH.read_text()
    deck = circuit() + text[text.index(".control"):]
    return run(tmp_path_factory.mktemp("bench"), deck)


def test_bench_prints_every_figure(bench):
    config = tomllib.loads((ROOT / "signoff" / "biquad.toml").read_text())
    judged = [row["figure"].split(".", 1)[1] for row in config["spec"] if row["figure"].startswith("cfta.")]
    assert judged
    for name in judged + ["iout1_hi_ua", "iout1_lo_ua", "iout2_hi_ua", "iout2_lo_ua"]:
        assert name in bench, name


# GENERATED INCLUDES

def test_levels_include_is_the_record():
    assert built(LEVELS_INCLUDE).read_text() == cells.levels_include(record(), str(RECORD)), \
        f"{LEVELS_INCLUDE} differs from the record: run make"


def cell_netlists():
    return [cellnet.load(built(ROOT / "build" / "netlist" / f"{name}.json")) for name in CELLS.values()]


def test_replicas_include_is_the_cell_netlists():
    expected = benchgen.include(record(), BENCH.read_text(), cell_netlists(), str(RECORD))
    assert built(REPLICAS_INCLUDE).read_text() == expected, f"{REPLICAS_INCLUDE} differs from the cells: run make"


def test_kit_include_is_the_kit_of_pdk_root():
    line = built(KIT_INCLUDE).read_text()
    match = re.fullmatch(r'\.lib "([^"]+)" tt\n', line)
    assert match, line
    assert Path(match.group(1)).resolve() == spice.find_kit().library.resolve()


@pytest.fixture(scope="module")
def levels_point(tmp_path_factory):
    control = """.control
set num_threads=1
op
let vcm_seen = v(vcm)
let vref_seen = v(vref)
let z_seen = v(z2)
let out_seen = v(xn_ap2)
let f_seen = v(f2)
let code_seen = (v(c0) + 2 * v(c1) + 4 * v(c2) + 8 * v(c3) + 16 * v(c4)) / v(vdd1)
let ibias_seen = @iib1[dc]
let vref_control = vref_level
let cin_control = cin_max
print vcm_seen vref_seen z_seen out_seen f_seen code_seen ibias_seen vref_control cin_control
echo ophel-sizer: deck done
.endc
.end
"""
    return run(tmp_path_factory.mktemp("levels"), circuit() + control)


def test_bench_holds_the_record_levels(levels_point):
    levels = record()["levels"]
    assert levels_point["vcm_seen"] == pytest.approx(levels["vcm"])
    assert levels_point["out_seen"] == pytest.approx(levels["vcm"])
    assert levels_point["vref_seen"] == pytest.approx(levels["vref"])
    assert levels_point["z_seen"] == pytest.approx(levels["vref"])
    assert levels_point["code_seen"] == pytest.approx(record()["transconductor"]["code_1mhz"])
    assert levels_point["ibias_seen"] == pytest.approx(record()["bias"]["ibias_ua"] * 1e-6)
    assert levels_point["vref_control"] == pytest.approx(levels["vref"])
    assert levels_point["cin_control"] == pytest.approx(levels["cin_max_pf"] * 1e-12)


@pytest.mark.xfail(strict=True, reason="listed miss: the follower holds f below vcm at tt by the error "
                                       "amplifier's systematic offset, more than the 5 mV asked here")
def test_follower_holds_f_at_vcm(levels_point):
    offset = levels_point["f_seen"] - record()["levels"]["vcm"]
    print(f"f - vcm at tt = {1000 * offset:.1f} mV")
    assert abs(offset) < 0.005


def test_headroom_reaches_both_peaks_in_each_cell(bench):
    for n in (1, 2):
        assert bench[f"iout{n}_hi_ua"] == pytest.approx(5, rel=0.01)
        assert bench[f"iout{n}_lo_ua"] == pytest.approx(-5, rel=0.01)


# SIGNED GAINS of every output and copy

def outputs(n):
    return record()["cells"][CELLS[n]]["outputs"]


def unit_output(n):
    return next(name for name, sign in outputs(n) if sign == "+")


def test_signed_figures_for_every_output_and_copy(bench):
    for n, name in CELLS.items():
        for out, _ in outputs(n):
            assert f"gm{n}_{out}_us" in bench, (name, out)
            if out != unit_output(n):
                assert f"gm{n}_{out}_ratio" in bench, (name, out)
        for out in ["z"] + record()["cells"][name]["zc"]:
            assert f"gain{n}_{out}" in bench, (name, out)


def test_ratios_carry_the_record_sign(bench):
    for n in CELLS:
        assert bench[f"gm{n}_{unit_output(n)}_us"] == pytest.approx(bench[f"gm{n}_us"], rel=1e-3)
        for out, sign in outputs(n):
            if out != unit_output(n):
                assert bench[f"gm{n}_{out}_ratio"] == pytest.approx(1 if sign == "+" else -1, abs=0.05), out
        for out in ["z"] + record()["cells"][CELLS[n]]["zc"]:
            assert bench[f"gain{n}_{out}"] == pytest.approx(1, abs=0.05), out


# REPLICA MARGINS against the devices' own

def test_every_replica_margin_is_printed(bench):
    names = re.findall(r"(?m)^print (\S+)$", built(REPLICAS_INCLUDE).read_text())
    assert len(names) > 2 * len(CELLS)
    for name in names:
        assert name in bench, name


def test_triode_figures_are_the_diode_side_cascodes():
    for cell in cell_netlists():
        cascodes = {device["name"] for device in cell["devices"]
                    if re.fullmatch(r"MLDC_[ab]|MPDC\d+|MNDC_\w+", device["name"])}
        assert cascodes
        assert benchgen.triode_by_design(cell) == cascodes, cell["cell"]


def test_replica_margins_against_the_devices(tmp_path):
    control = """.control
set num_threads=1
op
let own_mldc_a = @m.xdut1.xmldc_a.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut1.xmldc_a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let own_mncc_xn = @m.xdut1.xmncc_xn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut1.xmncc_xn.msky130_fd_pr__nfet_01v8[vdsat]
print own_mldc_a own_mncc_xn
echo ophel-sizer: deck done
.endc
.end
"""
    point = run(tmp_path, circuit() + control)
    assert point["triode1_mldc_a_v"] == pytest.approx(point["own_mldc_a"], abs=0.005)
    assert point["margin1_mncc_xn_v"] == pytest.approx(point["own_mncc_xn"], abs=0.005)


# FOLLOWER: a DC step against the AC figures

def test_alpha_and_rin_against_a_dc_step(bench, tmp_path):
    control = """.control
set num_threads=1
op
let z0 = i(vz1)
let f0 = v(f1)
set z0_val = $&z0
set f0_val = $&f0
alter iif1 dc = 0.2u
op
let alpha_dc = (i(vz1) - $z0_val) / 0.2u
let rin_dc = (v(f1) - $f0_val) / 0.2u
print alpha_dc rin_dc
echo ophel-sizer: deck done
.endc
.end
"""
    dc = run(tmp_path, circuit() + control)
    assert dc["alpha_dc"] == pytest.approx(bench["alpha1"], rel=0.01)
    assert dc["rin_dc"] == pytest.approx(bench["rin1_ohm"], rel=0.05)


# TRANSCONDUCTOR: hand calculation from the operating point

def test_gm_against_hand_calculation(bench, tmp_path):
    transconductor = record()["transconductor"]
    code = transconductor["code_1mhz"]
    group = code.bit_length() - 1  # any group that the code switches on
    control = f""".control
set num_threads=1
op
let gm_finger = @m.xdut1.xma1_{group}_0.msky130_fd_pr__nfet_01v8_lvt[gm]
print gm_finger
echo ophel-sizer: deck done
.endc
.end
"""
    point = run(tmp_path / "op", circuit() + control)
    resistor = run(tmp_path / "r", f"""* degeneration resistor
.include {built(KIT_INCLUDE)}
v1 a 0 1
x1 a 0 0 sky130_fd_pr__{transconductor["degeneration"]["model"]} L={transconductor["degeneration"]["l"]}
.control
set num_threads=1
op
let r_deg = -1 / i(v1)
print r_deg
echo ophel-sizer: deck done
.endc
.end
""")
    gm_side = 2 * point["gm_finger"]
    units = sum(size for k, size in enumerate(transconductor["groups"]) if code >> k & 1)
    hand = units * gm_side / (1 + gm_side * resistor["r_deg"] / 2)
    assert bench["gm1_us"] * 1e-6 == pytest.approx(hand, rel=0.10)


# LOOP: Middlebrook voltage injection at the amplifier input

def test_phase_margin_against_a_broken_loop(bench, tmp_path):
    netlist = built(ROOT / "build" / "xschem" / "cfta1.spice").read_text()
    pattern = re.compile(r"^(XMAP1 \S+) f ", re.M)
    assert len(pattern.findall(netlist)) == 1, "the amplifier input device MAP1 is not found in cfta1.spice"
    broken = pattern.sub(r"\1 fs ", netlist)
    broken = broken.replace(".subckt cfta1 vdd vss ibias vcm vref f ", ".subckt cfta1_open vdd vss ibias vcm vref f fs ", 1)
    (tmp_path / "cfta1_open.spice").write_text(broken)

    deck = f"""* cfta1 loop broken at the amplifier input
.include {built(KIT_INCLUDE)}
.include {built(LEVELS_INCLUDE)}
.include {tmp_path / 'cfta1_open.spice'}
.param vdd_level=1.8
vdd1 vdd1 0 {{vdd_level}}
vvcm vcm 0 {{vcm_level}}
vvref vref 0 {{vref_level}}
iib1 vdd1 ibias1 {{ibias_level}}
vc0 c0 0 {{is_code0*vdd_level}}
vc1 c1 0 {{is_code1*vdd_level}}
vc2 c2 0 {{is_code2*vdd_level}}
vc3 c3 0 {{is_code3*vdd_level}}
vc4 c4 0 {{is_code4*vdd_level}}
xdut1 vdd1 0 ibias1 vcm vref f1 fs1 z1 xn1 xp_lp1 xp_br1 xp_ap1 c0 c1 c2 c3 c4 cfta1_open
vinj fs1 f1 0 ac 1
vz1 z1 0 {{vref_level}}
vxn1 xn1 0 {{vcm_level}}
vxp_lp1 xp_lp1 0 {{vcm_level}}
vxp_br1 xp_br1 0 {{vcm_level}}
vxp_ap1 xp_ap1 0 {{vcm_level}}
.control
set num_threads=1
ac dec 40 1e4 1e10
let t = -v(f1) / v(fs1)
let t_mag = mag(t)
let t_ph = 180 / PI * cph(t)
meas ac t_phc find t_ph when t_mag=1 fall=last
let pm_open = 180 + t_phc
print pm_open
echo ophel-sizer: deck done
.endc
.end
"""
    opened = run(tmp_path / "open", deck)
    assert opened["pm_open"] == pytest.approx(bench["pm1_deg"], abs=5)


# HEADROOM: replica saturation voltage against the device's own

def test_tail_replica_against_the_device(bench, tmp_path):
    control = """.control
set num_threads=1
op
let own = @m.xdut1.xmta_3_0.msky130_fd_pr__nfet_01v8[vdsat]
let replica = @m.xr1_mta_3_0.msky130_fd_pr__nfet_01v8[vdsat]
let pair_own = @m.xdut1.xma1_3_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_replica = @m.xr1_ma1_3_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print own replica pair_own pair_replica
echo ophel-sizer: deck done
.endc
.end
"""
    point = run(tmp_path, circuit() + control)
    assert point["replica"] == pytest.approx(point["own"], abs=0.005)
    assert point["pair_replica"] == pytest.approx(point["pair_own"], abs=0.005)
    assert 0 < bench["tail1_margin_v"] < 1.0


def test_margin_takes_the_worse_sign():
    # the bench's minimum of two values, in both orders
    def smaller(a, b):
        return (a + b - abs(a - b)) / 2
    assert smaller(0.2, 0.3) == pytest.approx(0.2)
    assert smaller(0.3, 0.2) == pytest.approx(0.2)
    assert smaller(-0.1, 0.2) == pytest.approx(-0.1)
    text = BENCH.read_text()
    assert text.count("abs($tail_hi - $tail_lo)) / 2") == 1
    assert text.count("abs($drain_hi - $drain_lo)) / 2") == 1


def test_replicas_watch_a_group_that_is_on():
    code = record()["transconductor"]["code_1mhz"]
    text = BENCH.read_text() + built(REPLICAS_INCLUDE).read_text()
    groups = {int(k) for k in re.findall(r"xdut\S*\.(?:sa|tg)(\d+)\b", text)}
    assert groups
    for k in groups:
        assert code >> k & 1, f"the replicas watch group {k}, which IS code {code} leaves off"


# COMPENSATION FIGURES OF THE CELLS NOTE

def note_figures():
    """The compensation figures that the ZC-CFTA cells note states."""
    text = (ROOT / "doc" / "cfta.md").read_text()
    rz = re.search(r"Rz \(res_high_po, ([\d.]+) kohm at tt\)", text)
    cc = re.search(r"MOS capacitor of ([\d.]+) pF at its operating point", text)
    assert rz and cc, "doc/cfta.md no longer states Rz and the compensation capacitor"
    return {"rz_kohm": float(rz.group(1)), "cc_pf": float(cc.group(1))}


def test_compensation_figures_of_the_note(tmp_path):
    compensation = record()["follower"]["compensation"]
    control = """.control
set num_threads=1
op
let vgc = v(xdut2.gc)
print vgc
echo ophel-sizer: deck done
.endc
.end
"""
    vgc = run(tmp_path / "op", circuit() + control)["vgc"]

    cc = compensation["cc"]
    lines = ["* compensation capacitor alone at its gate voltage", f".include {built(KIT_INCLUDE)}",
             f"vg gc 0 {vgc:.6f} ac 1"]
    lines += [f"xc{k} 0 gc 0 0 sky130_fd_pr__{cc['model']} W={cc['w']} L={cc['l']} nf=1" for k in range(cc["count"])]
    rz = compensation["rz"]
    lines += [f"vr a 0 0.1", f"xr a 0 0 sky130_fd_pr__{rz['model']} l={rz['l']}"]
    lines += [".control", "set num_threads=1", "op", "let rz_kohm = 0.1 / abs(i(vr)) / 1000", "print rz_kohm",
              "ac lin 1 1e6 1e6", "let cc_pf = abs(imag(i(vg))) / (2 * pi * 1e6) * 1e12", "print cc_pf",
              f"echo {spice.DONE}", ".endc", ".end"]
    figures = run(tmp_path / "parts", "\n".join(lines) + "\n")
    note = note_figures()
    assert figures["cc_pf"] == pytest.approx(note["cc_pf"], rel=0.02)
    assert figures["rz_kohm"] == pytest.approx(note["rz_kohm"], rel=0.02)
