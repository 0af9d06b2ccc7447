"""Second simulations and hand calculations against the figures of benches/cfta.sp, on the schematic netlists at tt."""

import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cfta.sp"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def netlists():
    paths = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in ("cfta1", "cfta2")]
    for path in paths:
        assert path.exists(), f"{path} is missing: run make first"
    return paths


def circuit():
    """The bench up to its control block, with absolute include paths."""
    text = BENCH.read_text()
    assert not re.search(r"^\.param vdd\s*=", text, re.M), "the bench must take vdd from signoff"
    title, _, rest = text.partition("\n")
    head = title + "\n.param vdd=1.8\n" + rest[:rest.index(".control")]
    for path in netlists():
        head = head.replace(f".include build/xschem/{path.name}", f".include {path}")
    return head


def run(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "spinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"^Error|error:|failed", text, re.M), text[-3000:]
    figures = {}
    for line in text.splitlines():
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
    for name in ("alpha1", "alpha2", "beta2", "gm1_us", "gm2_us", "rin1_ohm", "rin2_ohm", "pm1_deg", "pm2_deg",
                 "pm1_cmax_deg", "pm2_cmax_deg", "tail1_margin_v", "drain1_margin_v", "tail2_margin_v",
                 "drain2_margin_v", "idd1_ua", "idd2_ua"):
        assert name in bench, name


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
.endc
.end
"""
    dc = run(tmp_path, circuit() + control)
    assert dc["alpha_dc"] == pytest.approx(bench["alpha1"], rel=0.01)
    assert dc["rin_dc"] == pytest.approx(bench["rin1_ohm"], rel=0.05)


# TRANSCONDUCTOR: hand calculation from the operating point

def test_gm_against_hand_calculation(bench, tmp_path):
    control = """.control
set num_threads=1
op
let gm_finger = @m.xdut1.xma1_3_0.msky130_fd_pr__nfet_01v8_lvt[gm]
print gm_finger
.endc
.end
"""
    point = run(tmp_path / "op", circuit() + control)
    resistor = run(tmp_path / "r", f"""* degeneration resistor
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
v1 a 0 1
x1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 L={degeneration_length()}
.control
op
let r_deg = -1 / i(v1)
print r_deg
.endc
.end
""")
    gm_side = 2 * point["gm_finger"]
    units = 8
    hand = units * gm_side / (1 + gm_side * resistor["r_deg"] / 2)
    assert bench["gm1_us"] * 1e-6 == pytest.approx(hand, rel=0.10)


def degeneration_length():
    record = json.loads((ROOT / "specs" / "cfta_first_cut.json").read_text())
    return record["transconductor"]["degeneration"]["l"]


# LOOP: Middlebrook voltage injection at the amplifier input

def test_phase_margin_against_a_broken_loop(bench, tmp_path):
    spice = (ROOT / "build" / "xschem" / "cfta1.spice").read_text()
    pattern = re.compile(r"^(XMAP1 \S+) f ", re.M)
    assert len(pattern.findall(spice)) == 1, "the amplifier input device MAP1 is not found in cfta1.spice"
    broken = pattern.sub(r"\1 fs ", spice)
    broken = broken.replace(".subckt cfta1 vdd vss ibias vcm vref f ", ".subckt cfta1_open vdd vss ibias vcm vref f fs ", 1)
    (tmp_path / "cfta1_open.spice").write_text(broken)

    deck = f"""* cfta1 loop broken at the amplifier input
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {tmp_path / 'cfta1_open.spice'}
vdd1 vdd1 0 1.8
vvcm vcm 0 0.9
vvref vref 0 1.0
iib1 vdd1 ibias1 3.5u
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 1.8
vc4 c4 0 0
xdut1 vdd1 0 ibias1 vcm vref f1 fs1 z1 xn1 xp_lp1 xp_br1 xp_ap1 c0 c1 c2 c3 c4 cfta1_open
vinj fs1 f1 0 ac 1
vz1 z1 0 1.0
vxn1 xn1 0 0.9
vxp_lp1 xp_lp1 0 0.9
vxp_br1 xp_br1 0 0.9
vxp_ap1 xp_ap1 0 0.9
.control
set num_threads=1
ac dec 40 1e4 1e10
let t = -v(f1) / v(fs1)
let t_mag = mag(t)
let t_ph = 180 / PI * cph(t)
meas ac t_phc find t_ph when t_mag=1 fall=last
let pm_open = 180 + t_phc
print pm_open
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
let replica = @m.xrt1.msky130_fd_pr__nfet_01v8[vdsat]
let pair_own = @m.xdut1.xma1_3_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_replica = @m.xrp1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print own replica pair_own pair_replica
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
    assert text.count("abs($tail1_hi - $tail1_lo)) / 2") == 1
    assert text.count("abs($drain2_hi - $drain2_lo)) / 2") == 1
