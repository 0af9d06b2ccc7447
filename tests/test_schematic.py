import json
import re
import subprocess
from pathlib import Path

import pytest

from ophel_sizer import cellnet, schematic
from ophel_sizer.schematic import SchematicError

TOY = Path(__file__).parent / "cases" / "toy_ota.json"
M1A = "XM1A da inp tail vss sky130_fd_pr__nfet_01v8 "


def toy():
    return json.loads(TOY.read_text())


def write_json(path, cell):
    path.write_text(json.dumps(cell, indent=1))
    return path


@pytest.fixture(scope="module")
def toy_run(tmp_path_factory):
    root = tmp_path_factory.mktemp("toy")
    home = root / "home"
    home.mkdir()
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("HOME", str(home))
        status = schematic.main([str(TOY), str(root / "toy_ota.sch"), "--lvs", str(root / "xschem")])
    return {
        "status": status,
        "home": home,
        "sch": root / "toy_ota.sch",
        "spice": root / "xschem" / "toy_ota.spice",
    }


def edited_netlist(toy_run, tmp_path, old, new):
    text = toy_run["spice"].read_text()
    assert old in text
    path = tmp_path / "toy_ota.spice"
    path.write_text(text.replace(old, new, 1))
    return path


# TOY CELL THROUGH XSCHEM

def test_toy_schematic_netlists_and_matches(toy_run):
    assert toy_run["status"] == 0
    assert schematic.compare(toy(), toy_run["spice"]) == 13


def test_empty_home_gets_its_xschem_folder(toy_run):
    assert (toy_run["home"] / ".xschem").is_dir()


def test_subckt_ports_follow_the_record(toy_run):
    parsed = schematic.read_netlist(toy_run["spice"])
    assert parsed["cell"] == "toy_ota"
    assert parsed["ports"] == toy()["ports"]
    assert "*.PININFO vdd:B vss:B inp:I inn:I out:O ibias:I" in toy_run["spice"].read_text()


def test_schematic_carries_version_and_note(toy_run):
    lines = toy_run["sch"].read_text().splitlines()
    assert lines[0] == "v {xschem version=3.4.7 file_version=1.2}"
    assert any(schematic.NOTE in line for line in lines)


def test_every_pin_has_a_label(toy_run):
    text = toy_run["sch"].read_text()
    pins = sum(len(device["pins"]) for device in toy()["devices"])
    assert text.count("C {lab_pin.sym}") == pins
    assert text.count("C {ipin.sym}") + text.count("C {opin.sym}") + text.count("C {iopin.sym}") == len(toy()["ports"])


def test_xschem_saves_the_schematic_unchanged(toy_run, tmp_path, home):
    saved = tmp_path / "saved.sch"
    rcfile = schematic.symbol_dir() / "xschemrc"
    (home / ".xschem").mkdir()
    run = subprocess.run(
        ["xschem", "-q", "-x", "--tcl", "set undo_type memory", "--rcfile", str(rcfile),
         "--command", f"xschem saveas {saved} schematic", str(toy_run["sch"])],
        stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=schematic.XSCHEM_TIMEOUT,
    )
    assert run.returncode == 0, run.stderr
    assert saved.read_bytes() == toy_run["sch"].read_bytes()


def test_renamed_net_in_the_schematic_is_caught(toy_run, tmp_path, home):
    text = toy_run["sch"].read_text()
    label = re.compile(r"^(C \{lab_pin\.sym\} .* lab=)ibias\}$", re.MULTILINE)
    assert len(label.findall(text)) == 1
    sch = tmp_path / "toy_ota.sch"
    sch.write_text(label.sub(r"\1ibias_moved}", text))

    spice = schematic.netlist(sch, tmp_path / "xschem")
    with pytest.raises(SchematicError, match=r"RB: pin p on ibias_moved in the schematic, ibias in the record"):
        schematic.compare(toy(), spice)


def test_missing_symbol_stops_the_netlist(toy_run, tmp_path, home):
    sch = tmp_path / "toy_ota.sch"
    sch.write_text(toy_run["sch"].read_text().replace("sky130_fd_pr/pfet_01v8.sym", "sky130_fd_pr/pfet_01v9.sym"))
    with pytest.raises(SchematicError, match=r"toy_ota\.spice: xschem could not find a symbol"):
        schematic.netlist(sch, tmp_path / "xschem")


def test_garbled_schematic_fails_the_comparison(tmp_path, home):
    # xschem exits 0 on a garbled file and writes an empty .subckt, so only the comparison can stop it.
    sch = tmp_path / "toy_ota.sch"
    sch.write_text("v {xschem version=3.4.7 file_version=1.2}\nC {nothing\n")
    spice = schematic.netlist(sch, tmp_path / "xschem")
    with pytest.raises(SchematicError, match=r"M1A: in the record, not in the schematic"):
        schematic.compare(toy(), spice)


# GENERATOR

def test_generator_is_stable(tmp_path):
    first = schematic.generate(toy(), str(TOY))
    second = schematic.generate(toy(), str(TOY))
    assert first == second

    for name in ("a", "b"):
        (tmp_path / name).mkdir()
        assert schematic.main([str(TOY), str(tmp_path / name / "toy_ota.sch")]) == 0
    assert (tmp_path / "a" / "toy_ota.sch").read_bytes() == (tmp_path / "b" / "toy_ota.sch").read_bytes()
    assert (tmp_path / "a" / "toy_ota.sch").read_text() == first


def test_port_symbols_follow_the_directions():
    cell = toy()
    assert [schematic.port_symbol(cell, port) for port in cell["ports"]] == [
        "iopin.sym", "iopin.sym", "ipin.sym", "ipin.sym", "opin.sym", "ipin.sym",
    ]


@pytest.mark.parametrize("change, message", [
    (lambda cell: cell["directions"].pop("out"), "must give exactly one direction for every port"),
    (lambda cell: cell["directions"].update(spare="in"), "must give exactly one direction for every port"),
    (lambda cell: cell["directions"].update(out="output"), r"directions\.out: 'output' is not one of in, out, inout"),
])
def test_wrong_directions_fail(change, message):
    cell = toy()
    change(cell)
    with pytest.raises(cellnet.CellNetError, match=message):
        schematic.generate(cell)


def test_pininfo_direction_differing_from_the_record_is_found():
    cell = toy()
    parsed = {"cell": cell["cell"], "ports": cell["ports"], "devices": {},
              "pininfo": [(port, "B") for port in cell["ports"]]}
    found = schematic.differences(cell, parsed)
    assert any(line.startswith("PININFO lists vdd:B") and "out:O" in line for line in found)


def test_sizes_come_from_the_record():
    cell = toy()
    cell["devices"][1]["w"] = 1.235
    cell["devices"][1]["l"] = 0.615
    text = schematic.generate(cell)
    assert "{name=M1A W=1.235 L=0.615 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}" in text
    assert "{name=RB L=10 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}" in text


def test_missing_json_fails(tmp_path, capsys):
    missing = tmp_path / "nothere.json"
    with pytest.raises(cellnet.CellNetError, match=re.escape(f"{missing}: cannot read")):
        schematic.write_schematic(missing, tmp_path / "toy_ota.sch")
    assert schematic.main([str(missing), str(tmp_path / "toy_ota.sch")]) == 1
    assert str(missing) in capsys.readouterr().err
    assert not (tmp_path / "toy_ota.sch").exists()


def test_garbled_json_fails(tmp_path):
    garbled = tmp_path / "toy_ota.json"
    garbled.write_text(TOY.read_text()[:400])
    with pytest.raises(cellnet.CellNetError, match=re.escape(f"{garbled}: not JSON")):
        schematic.write_schematic(garbled, tmp_path / "toy_ota.sch")


def test_unknown_model_fails(tmp_path):
    cell = toy()
    cell["devices"][6]["model"] = "sky130_fd_pr__nfet_g5v0d10v5"
    path = write_json(tmp_path / "toy_ota.json", cell)
    with pytest.raises(cellnet.CellNetError, match=r"devices\[6\] \(MT\)\.model"):
        schematic.write_schematic(path, tmp_path / "toy_ota.sch")
    with pytest.raises(SchematicError, match="no kit symbol"):
        schematic.kit_symbol("sky130_fd_pr__nfet_g5v0d10v5")


def test_bit_of_a_bus_is_a_net():
    cell = toy()
    cell["devices"][1]["pins"]["d"] = "da[0]"
    assert "lab=da[0]" in schematic.generate(cell, "record.json")


def test_bus_range_net_fails():
    cell = toy()
    cell["devices"][1]["pins"]["d"] = "da[3:0]"
    with pytest.raises(SchematicError, match=r"record\.json: devices\[1\] \(M1A\)\.pins\.d"):
        schematic.generate(cell, "record.json")


def test_resistor_width_must_be_the_symbol_width():
    cell = toy()
    cell["devices"][9]["w"] = 0.35
    schematic.generate(cell)
    cell["devices"][9]["w"] = 0.3503
    with pytest.raises(cellnet.CellNetError, match=r"devices\[9\] \(RB\)\.w: 0.3503 um"):
        schematic.generate(cell)


def test_schematic_must_be_named_after_the_cell(tmp_path):
    with pytest.raises(SchematicError, match="toy_ota.sch"):
        schematic.write_schematic(TOY, tmp_path / "other.sch")


def test_column_pitch_follows_the_longest_net_in_either_order():
    assert schematic.column_pitch(["a", "a_longer_net"]) == schematic.column_pitch(["a_longer_net", "a"])
    assert schematic.column_pitch(["a", "a_longer_net"]) > schematic.column_pitch(["a", "b"])


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SchematicError, match=re.escape(str(tmp_path / "sky130A"))):
        schematic.generate(toy())
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SchematicError, match="PDK_ROOT is not set"):
        schematic.generate(toy())


def test_wrong_kit_name_fails():
    with pytest.raises(SchematicError, match="nokit"):
        schematic.generate(toy(), kit="nokit")


# NETLIST STEP WITHOUT XSCHEM

def test_missing_xschem_fails(toy_run, tmp_path, home, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SchematicError, match="xschem is not on PATH"):
        schematic.netlist(toy_run["sch"], tmp_path / "xschem")


def test_missing_schematic_fails(tmp_path, home):
    with pytest.raises(SchematicError, match=re.escape(f"{tmp_path / 'nothere.sch'}: schematic not found")):
        schematic.netlist(tmp_path / "nothere.sch", tmp_path / "xschem")


def test_netlist_without_subckt_fails(tmp_path):
    path = tmp_path / "toy_ota.spice"
    path.write_text("** sch_path: toy_ota.sch\n**.subckt toy_ota vdd\n.end\n")
    with pytest.raises(SchematicError, match=re.escape(f"{path}: no .subckt line")):
        schematic.check_netlist_file(path)


def test_absent_netlist_file_fails(tmp_path):
    with pytest.raises(SchematicError, match="xschem wrote no netlist"):
        schematic.check_netlist_file(tmp_path / "toy_ota.spice")


# COMPARISON

@pytest.mark.parametrize("old, new", [
    (M1A + "L=0.5 W=1 ", M1A + "L=0.5 W=1.00099 "),
    (M1A + "L=0.5 W=1 ", M1A + "L=0.5 W=0.99901 "),
    (M1A + "L=0.5 ", M1A + "L=0.500499 "),
    ("XRB nb ibias vss sky130_fd_pr__res_xhigh_po_0p35 L=10 ", "XRB nb ibias vss sky130_fd_pr__res_xhigh_po_0p35 L=9.9901 "),
])
def test_sizes_within_tolerance_pass(toy_run, tmp_path, old, new):
    assert schematic.compare(toy(), edited_netlist(toy_run, tmp_path, old, new)) == 13


@pytest.mark.parametrize("old, new, message", [
    (M1A + "L=0.5 W=1 ", M1A + "L=0.5 W=1.00101 ", r"M1A: W=1.00101 in the schematic, 1 in the record"),
    (M1A + "L=0.5 W=1 ", M1A + "L=0.5 W=0.99899 ", r"M1A: W=0.99899 in the schematic, 1 in the record"),
    (M1A + "L=0.5 W=1 ", M1A + "L=0.500501 W=1 ", r"M1A: L=0.500501 in the schematic, 0.5 in the record"),
    ("L=10 mult=1", "L=10.0101 mult=1", r"RB: L=10.0101 in the schematic, 10 in the record"),
    (M1A + "L=0.5 W=1 nf=1", M1A + "L=0.5 W=1 nf=2", r"M1A: nf=2, the record needs 1"),
    (M1A + "L=0.5 W=1 nf=1 m=1", M1A + "L=0.5 W=1 nf=1 m=2", r"M1A: m=2, the record needs 1"),
    ("da inp tail vss sky130_fd_pr__nfet_01v8", "da inp tail vss sky130_fd_pr__nfet_01v8_lvt", r"M1A: model sky130_fd_pr__nfet_01v8_lvt"),
    ("XM1A da inp tail", "XM1A inp da tail", r"M1A: pin d on inp in the schematic, da in the record"),
    ("XRB nb ibias", "XRB ibias nb", r"RB: pin n on ibias in the schematic, nb in the record"),
    ("XMT tail nb vss vss", "XMT2 tail nb vss vss", r"MT: in the record, not in the schematic(.|\n)*MT2: in the schematic"),
    (".subckt toy_ota vdd vss inp inn out ibias", ".subckt toy_ota vss vdd inp inn out ibias", r"ports are vss vdd"),
    (".subckt toy_ota", ".subckt toy_otb", r"subcircuit is toy_otb"),
])
def test_differences_fail_and_name_the_device(toy_run, tmp_path, old, new, message):
    with pytest.raises(SchematicError, match=message):
        schematic.compare(toy(), edited_netlist(toy_run, tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("L=0.5 W=1 ", "L=0.5 W=1u ", r"'1u' is not a plain number"),
    ("L=0.5 W=1 nf=1", "L=0.5 W=1 nf=1 ad=0.29", r"parameters l, w, nf, ad, m where"),
    ("L=0.5 W=1 nf=1 m=1", "L=0.5 W=1 nf=1", r"parameters l, w, nf where"),
    ("XMC vss out vss vss", "XMC vss out vss", r"3 nets for sky130_fd_pr__nfet_01v8, which has 4 pins"),
    ("sky130_fd_pr__nfet_01v8 L=4", "sky130_fd_pr__nfet_g5v0d10v5 L=4", r"unknown model 'sky130_fd_pr__nfet_g5v0d10v5'"),
    ("XMB nb nb rb vss", "*  MB -  nfet_01v9  IS MISSING !!!!\nXMB nb nb rb vss", r"could not find a symbol"),
    ("XMB nb nb rb vss", "C1 nb rb 1p\nXMB nb nb rb vss", r"cannot parse: C1 nb rb 1p"),
    ("XMB nb nb rb vss", "XMT tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=1\nXMB nb nb rb vss", r"device MT appears twice"),
    (".ends", "", r"has no \.ends"),
    (".ends", ".ends\n.subckt toy_ota vdd\n.ends", r"a second \.subckt"),
])
def test_unreadable_netlist_lines_fail(toy_run, tmp_path, old, new, message):
    with pytest.raises(SchematicError, match=message):
        schematic.compare(toy(), edited_netlist(toy_run, tmp_path, old, new))


def test_continuation_lines_are_joined(toy_run, tmp_path):
    path = edited_netlist(toy_run, tmp_path, "L=0.5 W=1 nf=1 m=1", "L=0.5 W=1\n+ nf=1 m=1")
    assert schematic.compare(toy(), path) == 13
