import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from ophel_sizer import spice


def project_root():
    for folder in Path(__file__).resolve().parents:
        if (folder / "pyproject.toml").exists():
            return folder
    raise RuntimeError("no pyproject.toml above the test file")


ROOT = project_root()
LAYOUT = ROOT / "layout"
TOY = ROOT / "tests" / "cases" / "toy_ota.json"
MAGICRC = spice.find_kit().root / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def build(netlist, out, cell="toy_ota"):
    env = dict(os.environ, CELL=cell, NETLIST=str(netlist), OUT=str(out))
    return subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(LAYOUT / "cell.tcl")],
        env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600,
    )


def tcl(script):
    source = f"source {LAYOUT / 'netlist.tcl'}\nsource {LAYOUT / 'place_route.tcl'}\n"
    return subprocess.run(["tclsh"], input=source + script, capture_output=True, text=True, timeout=60)


# BUILD

def test_toy_builds(tmp_path):
    run = build(TOY, tmp_path)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "toy_ota.gds").stat().st_size > 0
    size = re.search(r"cell toy_ota: width ([\d.]+) um, height ([\d.]+) um, area ([\d.]+) um2", run.stdout)
    assert size and float(size.group(3)) > 0


def test_ports_on_metal3(tmp_path):
    import klayout.db as db

    run = build(TOY, tmp_path)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "toy_ota.gds"))
    top = layout.top_cell()
    texts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts[shape.text.string] = (info.layer, info.datatype)
    pins = db.Region(top.shapes(layout.find_layer(70, 16)))
    assert pins.count() == 6
    for port in json.loads(TOY.read_text())["ports"]:
        assert texts.get(port) == (70, 5), port


def drop(field):
    def change(cell):
        del cell["devices"][2][field]
    return change


def setter(path, value):
    def change(cell):
        target = cell
        for key in path[:-1]:
            target = target[key]
        target[path[-1]] = value
    return change


BAD = {
    "missing_w": (drop("w"), "devices[2] (M2A).w: missing"),
    "unknown_model": (setter(["devices", 3, "model"], "sky130_fd_pr__nfet_nokit"), "devices[3] (M2B).model"),
    "off_grid": (setter(["devices", 6, "l"], 0.1503), "devices[6] (MT).l"),
    "below_minimum": (setter(["devices", 6, "l"], 0.145), "devices[6] (MT).l"),
    "split_dummy": (setter(["devices", 0, "pins", "g"], "inp"), "devices[0] (MD1).pins"),
    "ring_gap": (setter(["rings", 0, "rows"], ["bias", "load"]), "rings[0].rows"),
    "ring_net": (setter(["rings", 0, "net"], "vdd"), "rings[0].net"),
    "split_body": (setter(["devices", 1, "pins", "b"], "tail"), "rows[2]"),
    "wrong_row": (setter(["devices", 11, "row"], "pair"), "devices[11] (MP1).row"),
    "short_resistor": (setter(["devices", 9, "l"], 0.5), "devices[9] (RB).l"),
    "instance_name": (setter(["devices", 2, "name"], "M/9"), "devices[2] (M/9).name"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_netlist_fails(tmp_path, case):
    change, field = BAD[case]
    cell = json.loads(TOY.read_text())
    change(cell)
    netlist = tmp_path / f"{case}.json"
    netlist.write_text(json.dumps(cell))
    run = build(netlist, tmp_path)
    assert run.returncode == 1
    assert f"{netlist}: {field}" in run.stderr
    assert not (tmp_path / "toy_ota.gds").exists()


def test_garbled_json_fails(tmp_path):
    netlist = tmp_path / "garbled.json"
    netlist.write_text('{"cell": "toy_ota", "devices": [')
    run = build(netlist, tmp_path)
    assert run.returncode == 1
    assert f"{netlist}: file: not JSON" in run.stderr


def test_missing_netlist_fails(tmp_path):
    run = build(tmp_path / "absent.json", tmp_path)
    assert run.returncode == 1
    assert "absent.json: file: cannot read" in run.stderr


def test_cell_name_mismatch_fails(tmp_path):
    run = build(TOY, tmp_path, cell="other")
    assert run.returncode == 1
    assert "CELL is other" in run.stderr


# ROUTING CHECK

def check(shapes):
    listed = " ".join("{" + " ".join(str(v) for v in shape) + "}" for shape in shapes)
    return tcl(f"set layout::shapes [list {listed}]\n"
               "if {[catch layout::check_routing message]} { puts $message; exit 1 }\n")


@pytest.mark.parametrize("order", [1, -1])
def test_metal2_spacing_limit(order):
    near = [("metal2", "a", 0, 0, 300, 1000), ("metal2", "b", 439, 0, 739, 1000)][::order]
    clear = [("metal2", "a", 0, 0, 300, 1000), ("metal2", "b", 440, 0, 740, 1000)][::order]
    assert check(near).returncode == 1
    assert check(clear).returncode == 0


@pytest.mark.parametrize("order", [1, -1])
def test_metal3_spacing_limit(order):
    near = [("metal3", "a", 0, 0, 1000, 340), ("metal3", "b", 0, 639, 1000, 979)][::order]
    clear = [("metal3", "a", 0, 0, 1000, 340), ("metal3", "b", 0, 640, 1000, 980)][::order]
    assert check(near).returncode == 1
    assert check(clear).returncode == 0


@pytest.mark.parametrize("order", [1, -1])
def test_metal1_spacing_limit(order):
    near = [("metal1", "a", 0, 0, 260, 1000), ("metal1", "b", 399, 0, 659, 1000)][::order]
    clear = [("metal1", "a", 0, 0, 260, 1000), ("metal1", "b", 400, 0, 660, 1000)][::order]
    assert check(near).returncode == 1
    assert check(clear).returncode == 0


def test_touching_shapes():
    assert check([("metal2", "a", 0, 0, 300, 1000), ("metal2", "a", 300, 0, 600, 1000)]).returncode == 0
    short = check([("metal2", "a", 0, 0, 300, 1000), ("metal2", "b", 300, 0, 600, 1000)])
    assert short.returncode == 1 and "routing: 1 conflicts" in short.stdout


def test_same_net_gap_is_a_conflict():
    assert check([("metal2", "a", 0, 0, 300, 1000), ("metal2", "a", 400, 0, 700, 1000)]).returncode == 1


def test_diagonal_spacing():
    # 100 by 100 nm apart corner to corner is 141 nm, just clear of 140
    assert check([("metal2", "a", 0, 0, 300, 300), ("metal2", "b", 400, 400, 700, 700)]).returncode == 0
    assert check([("metal2", "a", 0, 0, 300, 300), ("metal2", "b", 395, 395, 695, 695)]).returncode == 1


# COLUMN SEARCH

def shift(x, net, taken):
    listed = " ".join("{%d %s}" % column for column in taken)
    run = tcl(f"puts [layout::column_shift {x} {net} [list {listed}]]\n")
    assert run.returncode == 0, run.stderr
    return int(run.stdout.split()[-1])


def test_column_limit():
    assert shift(0, "a", [(439, "b")]) == 879
    assert shift(0, "a", [(440, "b")]) == 0
    assert shift(0, "a", [(-439, "b")]) == 1


def test_column_same_net():
    assert shift(500, "a", [(500, "a")]) == 0
    assert shift(500, "a", [(700, "a")]) == 640


@pytest.mark.parametrize("order", [1, -1])
def test_column_takes_largest_shift(order):
    taken = [(100, "b"), (300, "c")][::order]
    assert shift(0, "a", taken) == 740


def test_fit_clears_every_column():
    run = tcl("puts [layout::fit 0 {{0 a down} {600 a up}} {{200 b}} {{700 c}}]\n")
    assert run.returncode == 0, run.stderr
    x = int(run.stdout.split()[-1])
    assert x >= 640 and abs(x + 600 - 700) >= 440
