import copy
import json
import re
import subprocess
from pathlib import Path

import pytest

from ophel_sizer import blockschem, cellnet, schematic
from ophel_sizer.schematic import SchematicError

CASES = Path(__file__).parent / "cases"
BLOCK = CASES / "block_toy_pair.json"
TOY = CASES / "toy_ota.json"
STRESS = CASES / "stress_ota.json"
MIM_LINE = "XCC1_0 mid vss sky130_fd_pr__cap_mim_m3_1 W=27.88 L=12.5 m=1"


def block():
    return json.loads(BLOCK.read_text())


def write_json(path, record):
    path.write_text(json.dumps(record, indent=1))
    return path


def views(folder):
    """The toy cell's schematic and symbol, which the block places."""
    folder.mkdir(parents=True, exist_ok=True)
    schematic.write_schematic(TOY, folder / "toy_ota.sch")
    blockschem.write_symbol(TOY, folder / "toy_ota.sym")
    return folder


@pytest.fixture(scope="module")
def block_run(tmp_path_factory):
    root = tmp_path_factory.mktemp("block")
    home = root / "home"
    home.mkdir()
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("HOME", str(home))
        views(root / "xschem")
        status = blockschem.main([str(BLOCK), str(root / "xschem" / "toy_pair.sch"), "--lvs", str(root / "xschem")])
    return {
        "status": status,
        "folder": root / "xschem",
        "sch": root / "xschem" / "toy_pair.sch",
        "sym": root / "xschem" / "toy_ota.sym",
        "spice": root / "xschem" / "toy_pair.spice",
    }


def loaded():
    return blockschem.load_block(BLOCK)


def edited_netlist(block_run, tmp_path, old, new):
    text = block_run["spice"].read_text()
    assert old in text
    path = tmp_path / "toy_pair.spice"
    path.write_text(text.replace(old, new, 1))
    return path


def copied_views(block_run, tmp_path):
    folder = tmp_path / "xschem"
    folder.mkdir()
    for name in ("toy_ota.sch", "toy_ota.sym", "toy_pair.sch"):
        (folder / name).write_bytes((block_run["folder"] / name).read_bytes())
    return folder


def saved_by_xschem(path, kind, home, tmp_path):
    saved = tmp_path / f"saved{path.suffix}"
    rcfile = schematic.symbol_dir() / "xschemrc"
    (home / ".xschem").mkdir(exist_ok=True)
    run = subprocess.run(
        ["xschem", "-q", "-x", "--tcl", "set undo_type memory", "--rcfile", str(rcfile),
         "--command", f"xschem saveas {saved} {kind}", str(path)],
        stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=schematic.XSCHEM_TIMEOUT,
        cwd=path.parent,
    )
    assert run.returncode == 0, run.stderr
    return saved


# BLOCK THROUGH XSCHEM

def test_block_netlists_and_matches(block_run):
    assert block_run["status"] == 0
    record, cells = loaded()
    assert blockschem.compare_block(record, cells, block_run["spice"]) == (2, 5)


def test_block_ports_and_instances_follow_the_record(block_run):
    text = block_run["spice"].read_text()
    assert ".subckt toy_pair vdd vss inp inn out ibias trim[1]\n" in text
    assert "*.PININFO vdd:B vss:B inp:I inn:I out:O ibias:I trim[1]:I\n" in text
    assert "xa vdd vss inp inn mid nb1 toy_ota\n" in text
    assert MIM_LINE in text


def test_cell_bodies_stay_out_of_the_block_netlist(block_run):
    text = block_run["spice"].read_text()
    assert text.count(".subckt") == 1
    assert "expanding" not in text


def test_xschem_saves_block_and_symbol_unchanged(block_run, tmp_path, home):
    for path, kind in ((block_run["sch"], "schematic"), (block_run["sym"], "symbol")):
        assert saved_by_xschem(path, kind, home, tmp_path).read_bytes() == path.read_bytes()


def test_xschem_descends_from_the_symbol_into_the_cell(block_run, tmp_path, home):
    found = tmp_path / "descended.txt"
    rcfile = schematic.symbol_dir() / "xschemrc"
    script = (f"xschem select instance xb; xschem descend; "
              f"set out [open {found} w]; puts $out [xschem get schname]; close $out")
    run = subprocess.run(
        ["xschem", "-q", "-x", "--tcl", "set undo_type memory", "--rcfile", str(rcfile),
         "--command", script, str(block_run["sch"])],
        stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=schematic.XSCHEM_TIMEOUT,
        cwd=block_run["folder"],
    )
    assert run.returncode == 0, run.stderr
    assert found.read_text().strip() == str(block_run["folder"] / "toy_ota.sch")


def test_every_pin_has_a_label(block_run):
    text = block_run["sch"].read_text()
    record = block()
    pins = sum(len(entry["pins"]) for entry in record["instances"] + record["devices"])
    assert text.count("C {lab_pin.sym}") == pins
    assert text.count("C {toy_ota.sym}") == 2
    assert text.count("C {ipin.sym}") + text.count("C {opin.sym}") + text.count("C {iopin.sym}") == 7


def test_block_carries_version_and_note(block_run):
    lines = block_run["sch"].read_text().splitlines()
    assert lines[0] == schematic.XSCHEM_VERSION
    assert any(blockschem.NOTE in line for line in lines)


def test_instance_pin_on_a_wrong_net_in_the_schematic_is_caught(block_run, tmp_path, home):
    folder = copied_views(block_run, tmp_path)
    sch = folder / "toy_pair.sch"
    text = sch.read_text()
    # the label on the ibias pin of xb, which is the only lab_pin of nb2 left of its symbol
    label = re.compile(r"^(C \{lab_pin\.sym\} (\S+) (\S+) 0 0 \{name=l\d+ lab=)nb2\}$", re.MULTILINE)
    left = [match for match in label.finditer(text) if float(match.group(3)) == schematic.ROW_HEAD + 40]
    assert len(left) == 1
    start, end = left[0].span()
    sch.write_text(text[:start] + left[0].group(1) + "nb1}" + text[end:])

    spice = schematic.netlist(sch, tmp_path / "out")
    with pytest.raises(SchematicError, match=r"xb: port ibias on nb1 in the schematic, nb2 in the record"):
        blockschem.compare_block(*loaded(), spice)


def test_missing_symbol_stops_the_netlist(block_run, tmp_path, home):
    folder = copied_views(block_run, tmp_path)
    (folder / "toy_ota.sym").unlink()
    with pytest.raises(SchematicError, match=r"toy_pair\.spice: xschem could not find a symbol: \*  xa -  toy_ota"):
        schematic.netlist(folder / "toy_pair.sch", tmp_path / "out")


def test_symbol_without_primitive_flag_writes_bodies_that_fail(block_run, tmp_path, home):
    folder = copied_views(block_run, tmp_path)
    symbol = folder / "toy_ota.sym"
    symbol.write_text(symbol.read_text().replace("spice_primitive=true\n", ""))
    spice = schematic.netlist(folder / "toy_pair.sch", tmp_path / "out")
    assert spice.read_text().count(".subckt") == 2
    with pytest.raises(SchematicError, match=r"xschem wrote the body of toy_ota\.sym into this netlist"):
        blockschem.compare_block(*loaded(), spice)
    with pytest.raises(SchematicError, match=r"toy_ota\.sym: the symbol lacks spice_primitive=true"):
        blockschem.write_block(BLOCK, folder / "toy_pair.sch")


def test_undriven_net_names_the_net(block_run, tmp_path, home):
    # nb1 then reaches only the ibias input of xa
    record = block()
    record["devices"] = [device for device in record["devices"] if device["name"] != "RBIAS"]
    path = write_json(tmp_path / "toy_pair.json", record)
    folder = copied_views(block_run, tmp_path)
    blockschem.write_block(path, folder / "toy_pair.sch", CASES)
    with pytest.raises(SchematicError, match=r"xschem exited with 10: Error: undriven node: nb1"):
        schematic.netlist(folder / "toy_pair.sch", tmp_path / "out")


# GENERATOR

def test_generator_is_stable(block_run, tmp_path):
    first = blockschem.generate_block(block(), CASES, block_run["folder"], str(BLOCK))
    assert first == blockschem.generate_block(block(), CASES, block_run["folder"], str(BLOCK))
    assert first == block_run["sch"].read_text()

    for name in ("a", "b"):
        folder = views(tmp_path / name)
        assert blockschem.main([str(BLOCK), str(folder / "toy_pair.sch"), "--symbol", str(folder / "toy_pair.sym")]) == 0
    for name in ("toy_pair.sch", "toy_pair.sym", "toy_ota.sym"):
        assert (tmp_path / "a" / name).read_bytes() == (tmp_path / "b" / name).read_bytes()


@pytest.mark.parametrize("case", [TOY, STRESS])
def test_symbol_pins_follow_the_port_order(tmp_path, case):
    cell = cellnet.load(case)
    path = blockschem.write_symbol(case, tmp_path / f"{cell['cell']}.sym")
    symbol = schematic.read_symbol(path)
    assert [pin for pin, _, _ in symbol.pins] == cell["ports"]
    for pin, x, _ in symbol.pins:
        assert (x < 0) == (cell["directions"][pin] == "in")
    assert blockschem.SYMBOL_NOTE in path.read_text()


def test_symbol_of_the_block_itself(tmp_path):
    path = blockschem.write_symbol(BLOCK, tmp_path / "toy_pair.sym")
    assert [pin for pin, _, _ in schematic.read_symbol(path).pins] == block()["ports"]


def test_symbol_must_be_named_after_the_cell(tmp_path):
    with pytest.raises(SchematicError, match=r"must be called toy_ota\.sym"):
        blockschem.write_symbol(TOY, tmp_path / "ota.sym")


def test_block_schematic_must_be_named_after_the_block(block_run, tmp_path):
    folder = copied_views(block_run, tmp_path)
    with pytest.raises(SchematicError, match=r"must be called toy_pair\.sch"):
        blockschem.write_block(BLOCK, folder / "pair.sch")
    assert not (folder / "pair.sch").exists()


def test_missing_symbol_stops_the_generator(tmp_path):
    with pytest.raises(SchematicError, match=r"toy_ota\.sym: no symbol for toy_ota"):
        blockschem.write_block(BLOCK, tmp_path / "toy_pair.sch")
    assert not (tmp_path / "toy_pair.sch").exists()


def test_symbol_in_another_pin_order_stops_the_generator(block_run, tmp_path):
    folder = copied_views(block_run, tmp_path)
    symbol = folder / "toy_ota.sym"
    lines = symbol.read_text().splitlines(keepends=True)
    boxes = [i for i, line in enumerate(lines) if line.startswith("B 5 ")]
    lines[boxes[0]], lines[boxes[1]] = lines[boxes[1]], lines[boxes[0]]
    symbol.write_text("".join(lines))
    with pytest.raises(SchematicError, match=r"pins vss vdd inp inn out ibias, but toy_ota has ports vdd vss"):
        blockschem.write_block(BLOCK, folder / "toy_pair.sch")


def test_instance_pitch_follows_the_widest_symbol_in_either_order(tmp_path):
    blockschem.write_symbol(TOY, tmp_path / "toy_ota.sym")
    narrow = schematic.read_symbol(tmp_path / "toy_ota.sym")
    ports = ["a_long_input_name", "y"]
    cell = {"cell": "wide", "ports": ports, "directions": {"a_long_input_name": "in", "y": "out"}}
    (tmp_path / "wide.sym").write_text(blockschem.generate_symbol(cell))
    wide = schematic.read_symbol(tmp_path / "wide.sym")
    assert blockschem.symbol_reach([narrow]) < blockschem.symbol_reach([wide])
    pitch = blockschem.instance_pitch([narrow, wide], ["a"])
    assert pitch == blockschem.instance_pitch([wide, narrow], ["a"]) == blockschem.instance_pitch([wide], ["a"])
    assert blockschem.instance_pitch([wide], ["a", "a_longer_net"]) > pitch


def _device_row_top(record, folder):
    text = blockschem.generate_block(record, CASES, folder)
    return float(re.search(r"^T \{transistors\} \S+ (\S+) ", text, re.MULTILINE).group(1))


def test_device_rows_clear_the_deepest_symbol_in_either_order(tmp_path):
    blockschem.write_symbol(TOY, tmp_path / "toy_ota.sym")
    blockschem.write_symbol(STRESS, tmp_path / "stress_ota.sym")
    pins = {port: port for port in cellnet.load(STRESS)["ports"]} | {"outp": "out"}
    record = block()
    record["instances"] = [_instance(record, "xa"), {"name": "xs", "cell": "stress_ota", "pins": pins}]
    toy_first = _device_row_top(record, tmp_path)
    record["instances"].reverse()
    assert _device_row_top(record, tmp_path) == toy_first
    assert _device_row_top(block(), tmp_path) < toy_first


def test_wrong_kit_name_fails(block_run):
    with pytest.raises(SchematicError, match="nokit"):
        blockschem.generate_block(block(), CASES, block_run["folder"], kit="nokit")


# BLOCK NETLIST

def test_missing_block_json_fails(tmp_path, capsys):
    missing = tmp_path / "nothere.json"
    with pytest.raises(SchematicError, match=re.escape(f"{missing}: cannot read")):
        blockschem.load_block(missing)
    assert blockschem.main([str(missing), str(tmp_path / "toy_pair.sch")]) == 1
    assert str(missing) in capsys.readouterr().err
    assert not (tmp_path / "toy_pair.sch").exists()


def test_garbled_block_json_fails(tmp_path):
    garbled = tmp_path / "toy_pair.json"
    garbled.write_text(BLOCK.read_text()[:300])
    with pytest.raises(SchematicError, match=re.escape(f"{garbled}: not JSON")):
        blockschem.write_block(garbled, tmp_path / "toy_pair.sch")


def test_flat_cell_is_not_a_block(tmp_path):
    with pytest.raises(SchematicError, match=r"no instances, so this is not a block netlist"):
        blockschem.write_block(TOY, tmp_path / "toy_ota.sch")


def test_missing_sub_cell_netlist_fails(tmp_path):
    path = write_json(tmp_path / "toy_pair.json", block())
    with pytest.raises(cellnet.CellNetError, match=re.escape(f"{tmp_path / 'toy_ota.json'}: cannot read")):
        blockschem.load_block(path)
    assert blockschem.load_block(path, CASES)[1].keys() == {"toy_ota"}


def _instance(record, name):
    return next(entry for entry in record["instances"] if entry["name"] == name)


def _device(record, name):
    return next(entry for entry in record["devices"] if entry["name"] == name)


@pytest.mark.parametrize("change, message", [
    (lambda r: _instance(r, "xa")["pins"].pop("ibias"), r"instances\[0\] \(xa\)\.pins: ibias of toy_ota unmapped"),
    (lambda r: _instance(r, "xb")["pins"].update(spare="vss"), r"instances\[1\] \(xb\)\.pins: spare not a port of toy_ota"),
    (lambda r: _instance(r, "xb").update(name="xA"), r"instances\[1\] \(xA\)\.name: repeated"),
    (lambda r: _instance(r, "xb").update(name="b"), r"instances\[1\]\.name: 'b' must begin with x"),
    (lambda r: _instance(r, "xb").update(cell="toy_pair"), r"a block cannot place itself"),
    (lambda r: _instance(r, "xb")["pins"].update(out="out[3:0]"), r"instances\[1\] \(xb\)\.pins\.out: net 'out\[3:0\]'"),
    (lambda r: r.update(instances=[]), r"instances: must be a non-empty list"),
    (lambda r: _device(r, "MTRIM").update(name="a"), r"devices\[1\] \(a\)\.name: Xa would be the name of another"),
    (lambda r: _device(r, "MTRIM").update(name="mr1_0"), r"devices\[1\] \(mr1_0\)\.name: Xmr1_0 would be the name"),
    (lambda r: _device(r, "MTRIM").update(row="bias"), r"devices\[1\] \(MTRIM\)\.row: a block device sits in no row"),
    (lambda r: _device(r, "MTRIM").update(model="sky130_fd_pr__cap_mim_m3_2"), r"is not a kit device that a block"),
    (lambda r: _device(r, "MTRIM").update(w=0.415), r"MTRIM\)\.w: 0.415 um is below the sky130_fd_pr__nfet_01v8 minimum"),
    (lambda r: _device(r, "MTRIM").update(w=1.002), r"MTRIM\)\.w: 1.002 um is off the 0.005 um grid"),
    (lambda r: _device(r, "MTRIM").update(l=True), r"MTRIM\)\.l: True is not a number"),
    (lambda r: _device(r, "RBIAS").update(w=0.5), r"RBIAS\)\.w: 0.5 um, but sky130_fd_pr__res_high_po_0p35 is drawn only"),
    (lambda r: _device(r, "CC1_0")["pins"].pop("c1"), r"CC1_0\)\.pins: needs exactly c0, c1, has c0"),
    (lambda r: r["directions"].pop("trim[1]"), r"directions: must give exactly one direction for every port"),
    (lambda r: r["ports"].append("spare"), r"directions: must give exactly one direction"),
    (lambda r: (r["ports"].append("spare"), r["directions"].update(spare="in")), r"port spare connects to no instance"),
    (lambda r: r.pop("devices"), r"devices: missing"),
])
def test_wrong_block_netlists_fail(tmp_path, change, message):
    record = block()
    change(record)
    with pytest.raises(SchematicError, match=message):
        blockschem.validate_block(record, "block.json", CASES)


@pytest.mark.parametrize("field, value, message", [
    ("w", 1.99, r"w: 1.99 um is below the sky130_fd_pr__cap_mim_m3_1 minimum of 2.0 um"),
    ("l", 1.99, r"l: 1.99 um is below the sky130_fd_pr__cap_mim_m3_1 minimum of 2.0 um"),
    ("w", 30.01, r"w: 30.01 um is above the sky130_fd_pr__cap_mim_m3_1 maximum of 30.0 um"),
    ("l", 30.01, r"l: 30.01 um is above the sky130_fd_pr__cap_mim_m3_1 maximum of 30.0 um"),
    ("w", 27.885, r"w: 27.885 um is off the 0.01 um grid"),
    ("l", 12.505, r"l: 12.505 um is off the 0.01 um grid"),
])
def test_mim_size_past_a_kit_limit_fails(field, value, message):
    record = block()
    _device(record, "CC1_0")[field] = value
    with pytest.raises(SchematicError, match=r"devices\[4\] \(CC1_0\)\." + message):
        blockschem.validate_block(record, "block.json", CASES)


@pytest.mark.parametrize("w, l", [(2.0, 2.0), (30.0, 30.0), (2.01, 29.99)])
def test_mim_size_on_a_kit_limit_passes(w, l):
    record = block()
    _device(record, "CC1_0").update(w=w, l=l)
    blockschem.validate_block(record, "block.json", CASES)


# COMPARISON

@pytest.mark.parametrize("old, new", [
    (MIM_LINE, MIM_LINE.replace("W=27.88", "W=27.9078")),
    (MIM_LINE, MIM_LINE.replace("W=27.88", "W=27.8522")),
    (MIM_LINE, MIM_LINE.replace("L=12.5", "L=12.5124")),
    ("xb vdd vss mid out out nb2 toy_ota", "xb vdd vss mid out out nb2\n+ toy_ota"),
])
def test_block_differences_within_tolerance_pass(block_run, tmp_path, old, new):
    assert blockschem.compare_block(*loaded(), edited_netlist(block_run, tmp_path, old, new)) == (2, 5)


@pytest.mark.parametrize("old, new, message", [
    ("xa vdd vss inp inn mid nb1 toy_ota", "xa vdd vss inp inn mid nb2 toy_ota",
     r"xa: port ibias on nb2 in the schematic, nb1 in the record"),
    ("xa vdd vss inp inn mid nb1 toy_ota", "xa vss vdd inp inn mid nb1 toy_ota",
     r"xa: port vdd on vss in the schematic, vdd in the record(.|\n)*xa: port vss on vdd"),
    ("xb vdd vss mid out out nb2 toy_ota\n", "", r"xb: in the record, not in the schematic"),
    ("xb vdd vss mid out out nb2 toy_ota", "xc vdd vss mid out out nb2 toy_ota",
     r"xb: in the record, not in the schematic(.|\n)*xc: in the schematic \(line 5\), not in the record"),
    (MIM_LINE, MIM_LINE + "\nXMX nb2 nb2 vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=1",
     r"MX: in the schematic \(line 11\), not in the record"),
    (MIM_LINE + "\n", "", r"CC1_0: in the record, not in the schematic"),
    (MIM_LINE, MIM_LINE.replace("W=27.88", "W=27.9080"), r"CC1_0: W=27.908 in the schematic, 27.88 in the record"),
    (MIM_LINE, MIM_LINE.replace("W=27.88", "W=27.8520"), r"CC1_0: W=27.852 in the schematic, 27.88 in the record"),
    (MIM_LINE, MIM_LINE.replace("W=27.88", "W=28.88"), r"CC1_0: W=28.88 in the schematic, 27.88 in the record"),
    (MIM_LINE, MIM_LINE.replace("L=12.5", "L=12.5126"), r"CC1_0: L=12.5126 in the schematic, 12.5 in the record"),
    (MIM_LINE, MIM_LINE.replace("m=1", "m=2"), r"CC1_0: m=2, the record needs 1"),
    (MIM_LINE, "XCC1_0 vss mid sky130_fd_pr__cap_mim_m3_1 W=27.88 L=12.5 m=1",
     r"CC1_0: pin c0 on vss in the schematic, mid in the record"),
    ("XRBIAS nb1 ibias vss sky130_fd_pr__res_high_po_0p35", "XRBIAS nb1 ibias vss sky130_fd_pr__res_xhigh_po_0p35",
     r"RBIAS: model sky130_fd_pr__res_xhigh_po_0p35 in the schematic"),
    (".subckt toy_pair vdd vss", ".subckt toy_pair vss vdd", r"ports are vss vdd"),
    ("ibias:I trim[1]:I", "ibias:I trim[1]:B", r"PININFO lists .*trim\[1\]:B"),
])
def test_block_differences_fail_and_name_the_part(block_run, tmp_path, old, new, message):
    with pytest.raises(SchematicError, match=message):
        blockschem.compare_block(*loaded(), edited_netlist(block_run, tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("xa vdd vss inp inn mid nb1 toy_ota", "xa vdd vss inp inn mid toy_ota", r"5 nets for toy_ota, which has 6 ports"),
    ("xa vdd vss inp inn mid nb1 toy_ota", "xa vdd vss inp inn mid nb1 toy_otb", r"unknown model 'toy_otb'"),
    ("xa vdd vss inp inn mid nb1 toy_ota", "xa vdd vss inp inn mid nb1 toy_ota m=2",
     r":4: xa places toy_ota with parameters m=2, which a cell instance must not carry"),
    ("xb vdd vss mid out out nb2 toy_ota", "XA vdd vss mid out out nb2 toy_ota", r"instance XA appears twice"),
    ("XMTRIM", "Xmr1_0", r"device mr1_0 appears twice"),
    (MIM_LINE, MIM_LINE.replace(" m=1", " MF=1 m=1"), r"parameters w, l, mf, m where w, l, m were expected"),
    (".ends", ".ends\n\n* expanding   symbol:  toy_ota.sym # of pins=6\n.subckt toy_ota vdd\n.ends",
     r"xschem wrote the body of toy_ota\.sym into this netlist"),
    (".ends", ".ends\n.subckt toy_ota vdd\n.ends", r"a second \.subckt"),
])
def test_unreadable_block_netlist_lines_fail(block_run, tmp_path, old, new, message):
    with pytest.raises(SchematicError, match=message):
        blockschem.compare_block(*loaded(), edited_netlist(block_run, tmp_path, old, new))


def test_record_changed_after_drawing_is_caught(block_run):
    record, cells = loaded()
    changed = copy.deepcopy(record)
    _instance(changed, "xb")["pins"]["ibias"] = "nb1"
    with pytest.raises(SchematicError, match=r"xb: port ibias on nb2 in the schematic, nb1 in the record"):
        blockschem.compare_block(changed, cells, block_run["spice"])


# COMMAND LINE

def test_command_line_needs_an_output(capsys):
    with pytest.raises(SystemExit):
        blockschem.main([str(BLOCK)])
    with pytest.raises(SystemExit):
        blockschem.main([str(BLOCK), "--symbol", "toy_pair.sym", "--lvs", "out"])
    assert "--lvs needs an output schematic" in capsys.readouterr().err
