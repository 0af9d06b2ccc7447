import json
import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ophel_sizer import biquad, cells, equations, predict, sizing, spice
from ophel_sizer.cells import RecordError

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "specs" / "biquad.json"
BUILT = ROOT / "build"
STARTUP_REMOVED = ROOT / "tests" / "cases" / "startup_removed.patch"
OUTPUTS = ("lp", "bp", "hp", "br", "ap")
MULTIPLES = {"0p1": 0.1, "0p5": 0.5, "1": 1.0, "2": 2.0}  # below 2 f0


def record():
    return json.loads(RECORD.read_text())


@pytest.fixture(scope="module")
def block():
    return biquad.build(record(), str(RECORD))


def instance(block, name):
    return next(entry for entry in block["instances"] if entry["name"] == name)


# BLOCK FROM THE RECORD

def test_ports_are_the_architecture_table(block):
    assert block["ports"] == ["vdd", "vss", "in", *OUTPUTS] + [f"is_code[{k}]" for k in range(5)]
    assert {block["directions"][name] for name in OUTPUTS} == {"out"}
    assert block["directions"]["in"] == "in"


def test_loop_closes_as_the_topology_gives_it(block):
    cf1, cf2 = instance(block, "xcf1")["pins"], instance(block, "xcf2")["pins"]
    assert (cf1["f"], cf1["z"], cf1["xn"]) == ("f1", "z1", "in")
    assert (cf2["f"], cf2["z"], cf2["xp"], cf2["xn"]) == ("in", "z2", "f1", "in")
    assert cf1["ibias"] != cf2["ibias"]


def signed_sources(block, rec):
    """Each biquad output as the signed responses of the copies wired to it."""
    response = {("cfta1", "+"): "LP", ("cfta2", "+"): "BP", ("cfta2", "-"): "-BP"}
    found = {name: set() for name in OUTPUTS}
    for entry in block["instances"]:
        cell = rec["cells"][entry["cell"]]
        signs = dict(cell["outputs"]) | {name: "zc" for name in cell["zc"]}
        for port, net in entry["pins"].items():
            if net in found and port in signs:
                kind = "HP" if signs[port] == "zc" else response[(entry["cell"], signs[port])]
                found[net].add(kind)
    return found


def test_outputs_sum_as_the_derived_output_table(block):
    # LP, BP and HP from the x+ copies of CFTA1, the x copies of CFTA2 and the zc copies of CFTA2
    assert signed_sources(block, record()) == {
        "lp": {"LP"}, "bp": {"BP"}, "hp": {"HP"}, "br": {"LP", "HP"}, "ap": {"LP", "-BP", "HP"}}


def test_capacitors_are_the_record_plates(block):
    rec = record()
    for name, node in (("c1", "z1"), ("c2", "z2")):
        plates = rec["capacitors"][f"{name}_plates"]
        drawn = [d for d in block["devices"] if d["model"] == biquad.MIM and d["pins"]["c0"] == node]
        assert len(drawn) == plates["count"]
        assert {(d["w"], d["l"], d["pins"]["c1"]) for d in drawn} == {(plates["side_um"], plates["side_um"],
                                                                        f"{name}b")}


def test_lead_resistors_sit_under_the_plates_and_their_switches_follow_the_lead_bit(block):
    lead = record()["capacitors"]["lead"]
    devices = {d["name"]: d for d in block["devices"]}
    bit = f"is_code[{lead['bit']}]"
    assert devices["MLIN"]["pins"]["g"] == devices["MLIP"]["pins"]["g"] == bit
    assert devices["MLIN"]["pins"]["d"] == devices["MLIP"]["pins"]["d"] == "lead_off"
    for index in ("1", "2"):
        resistor, switch = devices[f"RC{index}"], devices[f"MLS{index}"]
        assert {resistor["pins"]["p"], resistor["pins"]["n"]} == {f"c{index}b", "vss"}
        assert resistor["l"] == lead["resistor"]["l"]
        assert (switch["pins"]["d"], switch["pins"]["g"], switch["pins"]["s"]) == (f"c{index}b", "lead_off", "vss")


def test_record_without_a_lead_network_puts_the_plates_on_vss():
    changed = record()
    del changed["capacitors"]["lead"]
    devices = biquad.build(changed)["devices"]
    assert {d["pins"]["c1"] for d in devices if d["model"] == biquad.MIM} == {"vss"}
    assert not [d for d in devices if d["name"].startswith(("RC", "MLS", "MLI"))]


@pytest.mark.parametrize("bit", [5, -1, 2.0])
def test_lead_bit_outside_the_code_fails(bit):
    changed = record()
    changed["capacitors"]["lead"]["bit"] = bit
    with pytest.raises(RecordError, match=r"capacitors\.lead\.bit"):
        biquad.build(changed)


def divider_fraction(block, tap):
    """Fraction of the supply at a net of the resistor string, walked from vss."""
    segments = {d["pins"]["n"]: d["pins"]["p"] for d in block["devices"] if d["name"].startswith("RDV")}
    node, steps, found = "vss", 0, None
    while node in segments:
        node, steps = segments[node], steps + 1
        if node == tap:
            found = steps
    assert node == "vdd"
    return found / steps


def test_references_are_taps_of_one_string(block):
    divider = record()["bias"]["divider"]
    assert divider_fraction(block, "vcm") == divider["vcm_tap"] / divider["segments"]
    assert divider_fraction(block, "vref") == divider["vref_tap"] / divider["segments"]


def test_startup_injects_into_the_core_and_the_cascode_gate(block):
    devices = {d["name"]: d["pins"] for d in block["devices"]}
    assert devices["MSI"]["g"] == devices["MSC"]["g"] == devices["MSS"]["d"] == "su"
    assert (devices["MSI"]["d"], devices["MSI"]["s"]) == ("pg", "n1")
    assert devices["MSC"]["d"] == "vcpb"


def test_an_output_without_a_biquad_port_fails():
    rec = record()
    rec["cells"]["cfta1"]["outputs"].append(["xp_notch", "+"])
    with pytest.raises(RecordError, match="xp_notch belongs to no biquad output"):
        biquad.build(rec)


def test_a_record_without_references_fails():
    rec = record()
    del rec["bias"]["divider"]
    with pytest.raises(RecordError, match="bias.divider: missing"):
        biquad.build(rec)


@pytest.mark.parametrize("tap", ["vcm_tap", "vref_tap"])
def test_a_tap_at_the_end_of_the_string_fails(tap):
    rec = record()
    rec["bias"]["divider"][tap] = rec["bias"]["divider"]["segments"]
    with pytest.raises(RecordError, match=f"bias.divider.{tap}"):
        biquad.build(rec)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "broken.json"
    path.write_text('{"levels": ')
    assert biquad.main([str(path), str(tmp_path / "out.json")]) == 1


def test_command_line_writes_the_block(tmp_path):
    out = tmp_path / "biquad.json"
    assert biquad.main([str(RECORD), str(out)]) == 0
    assert json.loads(out.read_text()) == biquad.build(record(), str(RECORD))


# DIVIDER STEP

class Said:
    def __init__(self):
        self.lines = []

    def say(self, line):
        self.lines.append(line)


def taps_for(monkeypatch, centre):
    window = {"top_v": 1.4, "bottom_v": 0.6, "centre_v": centre}
    monkeypatch.setattr(predict, "vref_window", lambda rec, corner, folder=None: window)
    return sizing.divider_step(record(), None, Said())


def test_vref_tap_rounds_to_the_nearer_tap(monkeypatch):
    step = 1.62 / sizing.DIVIDER_SEGMENTS
    assert taps_for(monkeypatch, 10.49 * step)["vref_tap"] == 10
    assert taps_for(monkeypatch, 10.51 * step)["vref_tap"] == 11


def test_vref_on_the_vcm_tap_fails(monkeypatch):
    step = 1.62 / sizing.DIVIDER_SEGMENTS
    with pytest.raises(sizing.SizingError, match="one tap"):
        taps_for(monkeypatch, 9.2 * step)


def test_window_centre_is_between_its_edges():
    window = predict.vref_window(record(), "ss_cold")
    assert window["bottom_v"] < window["centre_v"] < window["top_v"]
    assert window["centre_v"] == pytest.approx((window["bottom_v"] + window["top_v"]) / 2)


# BENCHES ON THE BIQUAD SCHEMATIC AT TT
# Each run lays out the benches and the built netlists in its own folder, as signoff would.

NETLISTS = ("cfta1", "cfta2", "biquad")


def lay_out(folder, biquad_netlist=None):
    shutil.copytree(ROOT / "benches", folder / "benches")
    (folder / "build" / "xschem").mkdir(parents=True)
    (folder / "build" / "spice").mkdir(parents=True)
    for name in ("kit.spice", "cfta_levels.spice"):
        source = BUILT / "spice" / name
        assert source.exists(), f"{source} is missing: run make first"
        shutil.copy(source, folder / "build" / "spice" / name)
    for name in NETLISTS:
        shutil.copy(BUILT / "xschem" / f"{name}.spice", folder / "build" / "xschem" / f"{name}.spice")
    if biquad_netlist is not None:
        shutil.copy(biquad_netlist, folder / "build" / "xschem" / "biquad.spice")


AC_FIGURES = ["code_1mhz", "f0_mhz", "q", "q_lp"] + [f"{name}_db_{label}" for name in OUTPUTS for label in MULTIPLES]
STARTUP_FIGURES = ["tail1", "tail_ratio", "ib_ratio", "level_shift_v", "code_step_periods"]


def run(folder, bench, names, biquad_netlist=None):
    lay_out(folder, biquad_netlist)
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, _, rest = text.partition("\n")
    return spice.run(title + "\n.param vdd=1.8\n" + rest, folder, name=bench, values=names).values


@pytest.fixture(scope="module")
def ac_run(tmp_path_factory):
    return run(tmp_path_factory.mktemp("ac"), "ac", AC_FIGURES)


@pytest.fixture(scope="module")
def startup_run(tmp_path_factory):
    return run(tmp_path_factory.mktemp("startup"), "startup", STARTUP_FIGURES)


@pytest.fixture(scope="module")
def analysis():
    return equations.analyse()


def test_shapes_against_the_equations(ac_run, analysis):
    # The record's Gm at the chosen code and C with the pair gates, against the bench's five
    # responses, each frequency taken as the same multiple of each side's own f0.
    rec = record()
    code = int(ac_run["code_1mhz"])
    gms = predict.gm_pair(rec, code, "tt")
    response = predict.response(rec, code, "tt")
    values = {"gm1": gms["cfta1"], "gm2": gms["cfta2"], "c1": response["c1_f"], "c2": response["c2_f"]}
    f0 = math.sqrt(values["gm1"] * values["gm2"] / (values["c1"] * values["c2"])) / (2 * math.pi)
    low = {name: abs(equations.evaluate(analysis.outputs[name].transfer, analysis.block, f0 * 1e-3,
                                        values)) for name in ("lp", "ap")}
    misses = []
    for name in OUTPUTS:
        for label, multiple in MULTIPLES.items():
            ideal = 20 * math.log10(abs(equations.evaluate(analysis.outputs[name].transfer, analysis.block,
                                                           multiple * f0, values)))
            measured = ac_run[f"{name}_db_{label}"]
            if name == "br" and label == "1":
                assert ideal < -40 and measured < -20  # the notch has no finite level to compare
                continue
            if abs(measured - ideal) > 1.0:
                misses.append(f"{name} at {multiple} f0: {measured:.2f} dB, equations {ideal:.2f} dB")
    assert not misses, "; ".join(misses)
    assert low["lp"] == pytest.approx(1, rel=1e-3)


def test_q_against_the_prediction(ac_run):
    rec = record()
    predicted = predict.response(rec, int(ac_run["code_1mhz"]), "tt")["q"]
    assert ac_run["q"] == pytest.approx(predicted, rel=0.10)
    assert ac_run["q_lp"] == pytest.approx(ac_run["q"], rel=0.10)


def test_ac_finds_the_code_nearest_1_mhz(ac_run):
    assert 0.8 < ac_run["f0_mhz"] < 1.25
    assert 1 <= ac_run["code_1mhz"] <= 31


def test_startup_figures_at_tt(startup_run):
    assert startup_run["tail_ratio"] == pytest.approx(1, abs=0.05)
    assert startup_run["ib_ratio"] == pytest.approx(1, abs=0.05)
    assert startup_run["level_shift_v"] < 0.05
    assert 0 <= startup_run["code_step_periods"] <= 10


def test_startup_prints_every_figure_of_its_rows(startup_run):
    config = tomllib.loads((ROOT / "signoff" / "biquad.toml").read_text())
    named = {row["figure"].split(".", 1)[1] for row in config["spec"] if row["figure"].startswith("startup.")}
    assert named and named <= set(startup_run)


def test_core_current_against_the_record(startup_run):
    # the constant-gm resistor of the sizing step puts one unit of the tail at its record current
    unit = record()["bias"]["unit_n"]["current_ua"] * 1e-6
    assert abs(startup_run["tail1"]) == pytest.approx(unit, rel=0.05)


@pytest.fixture(scope="module")
def without_startup(tmp_path_factory):
    """The biquad netlist of a copy of the generator with the start-up injectors removed."""
    folder = tmp_path_factory.mktemp("no_startup")
    shutil.copytree(ROOT / "src", folder / "src")
    (folder / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "devices.json", folder / "layout" / "devices.json")
    applied = subprocess.run(["patch", "-p1", "-i", str(STARTUP_REMOVED)], cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    environment = {"PYTHONPATH": str(folder / "src"), "PATH": shutil.os.environ["PATH"],
                   "HOME": str(folder), "PDK_ROOT": shutil.os.environ["PDK_ROOT"]}
    views = folder / "xschem"
    views.mkdir()
    for name in ("cfta1", "cfta2"):
        for suffix in (".sym", ".sch"):
            shutil.copy(BUILT / "xschem" / f"{name}{suffix}", views / f"{name}{suffix}")
        shutil.copy(BUILT / "netlist" / f"{name}.json", folder / f"{name}.json")
    for command in ([sys.executable, "-m", "ophel_sizer.biquad", str(RECORD), str(folder / "biquad.json")],
                    [sys.executable, "-m", "ophel_sizer.blockschem", str(folder / "biquad.json"),
                     str(views / "biquad.sch"), "--lvs", str(views)]):
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    netlist = views / "biquad.spice"
    assert "XMSI" not in netlist.read_text()
    return run(folder / "run", "startup", STARTUP_FIGURES, netlist)


def test_startup_fails_without_its_injectors(without_startup):
    assert abs(without_startup["tail_ratio"] - 1) > 0.05


# Z1 WINDOW

@pytest.mark.xfail(strict=True, reason="listed miss: the window top is 21 mV below the direct run at tt, because "
                                      "the tables read the saturation voltage of pfet_01v8_lvt W 6 L 0.5 about 10 % "
                                      "above ngspice's at IB")
def test_window_top_against_direct_saturation_voltages(tmp_path):
    # The top edge is the supply less the saturation voltages of the CF1 z copy and its cascode at
    # IB, less the margin. Here both saturation voltages come from ngspice at tt, each device at
    # 0.2 V across it as the tool reads them, its gate from a diode of its own size at IB.
    rec = record()
    follower = rec["follower"]
    ib = follower["ib_units"] * rec["bias"]["unit_p"]["current_ua"] * 1e-6
    kit = spice.find_kit()
    lines = ["* CF1 z copy saturation voltages", kit.lib_line("tt"), "vdd vdd 0 1.8", "vlow low 0 1.6"]
    for name, size in (("main", follower["mirror_p"]), ("cascode", follower["mirror_p_cascode"])):
        device = f"sky130_fd_pr__{size['model']} W={size['w']:g} L={size['l']:g} nf=1"
        lines += [f"xd_{name} g_{name} g_{name} vdd vdd {device}", f"i{name} g_{name} 0 {ib:g}",
                  f"x{name} low g_{name} vdd vdd {device}"]
    lines += [".control", "set num_threads=1", "op",
              "let vdsat_main = abs(@m.xmain.msky130_fd_pr__pfet_01v8_lvt[vdsat])",
              "let vdsat_cascode = abs(@m.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat])",
              "print vdsat_main vdsat_cascode", f"echo {spice.DONE}", ".endc", ".end"]
    found = spice.run("\n".join(lines) + "\n", tmp_path, name="window",
                      values=["vdsat_main", "vdsat_cascode"]).values
    direct = 1.8 - found["vdsat_main"] - found["vdsat_cascode"] - predict.MIN_MARGIN
    assert predict.vref_window(rec, "tt")["top_v"] == pytest.approx(direct, abs=0.02)
