import json
import os
import re
import subprocess

import pytest

from ophel_sizer import cellnet
from test_layout import MAGICRC, ROOT, build

CASES = ROOT / "tests" / "cases" / "device_limits"
RESISTORS = CASES / "resistors.json"
SHORT = 0.5  # drawn 0.16 um shorter, a 0.34 um body that fails poly.1a


def resistors(lengths):
    cell = json.loads(RESISTORS.read_text())
    for device, length in zip(cell["devices"], lengths):
        device["l"] = length
    return cell


def least_lengths():
    devices = json.loads(RESISTORS.read_text())["devices"]
    return [cellnet.MODELS[device["model"]][2] for device in devices]


def shortened(index):
    lengths = least_lengths()
    lengths[index] = SHORT
    return resistors(lengths)


# NETLIST CHECK

@pytest.mark.parametrize("index", [0, 1])
def test_netlist_check_refuses_a_short_resistor(index):
    cell = shortened(index)
    device = cell["devices"][index]
    field = re.escape(f"devices[{index}] ({device['name']}).l: 0.5 um is below the {device['model']} minimum")
    with pytest.raises(cellnet.CellNetError, match=field):
        cellnet.validate(cell)


def test_netlist_check_takes_the_least_drawn_length():
    assert cellnet.validate(resistors(least_lengths()))


# LAYOUT GENERATOR

@pytest.mark.parametrize("index", [0, 1])
def test_layout_refuses_a_short_resistor(tmp_path, index):
    cell = shortened(index)
    device = cell["devices"][index]
    netlist = tmp_path / "short.json"
    netlist.write_text(json.dumps(cell))
    run = build(netlist, tmp_path, cell=cell["cell"])
    assert run.returncode == 1, run.stdout + run.stderr
    assert f"{netlist}: devices[{index}] ({device['name']}).l: 0.5 um is below the {device['model']}" in run.stderr
    assert not (tmp_path / f"{cell['cell']}.gds").exists()


def test_least_length_draws_clean(tmp_path):
    lengths = least_lengths()
    assert all(length > SHORT for length in lengths)
    netlist = tmp_path / "least.json"
    netlist.write_text(json.dumps(resistors(lengths)))
    run = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(CASES / "drc_devices.tcl")],
        env={**os.environ, "NETLIST": str(netlist), "SHORT": str(SHORT)},
        cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    counts = {match[0]: (int(match[1]), match[2])
              for match in re.findall(r"^drc (\w+): (\d+) errors \((.*)\)$", run.stdout, re.MULTILINE)}
    assert counts.get("res_limits") == (0, ""), run.stdout
    short, rules = counts.get("res_limits_short", (0, ""))
    assert short == 2 and rules.count("(P+ poly.1a)") == 2, run.stdout


# SAME REFUSALS IN BOTH CHECKS

def mos_cell(w, l):
    return {"cell": "mos_limits", "ports": ["a", "vss"], "directions": {"a": "inout", "vss": "inout"},
            "rows": [{"name": "n", "kind": "nmos"}],
            "devices": [{"name": "MN", "model": "sky130_fd_pr__nfet_01v8", "w": w, "l": l,
                         "pins": {"d": "a", "g": "a", "s": "vss", "b": "vss"}, "row": "n"}]}


def resistor_with(field, value):
    cell = resistors(least_lengths())
    cell["devices"][0][field] = value
    return cell


@pytest.mark.parametrize("cell, message", [
    (mos_cell(1.0003, 1.0), r"devices\[0\] \(MN\)\.w: 1.0003 um is off the 0.005 um grid"),
    (mos_cell(1.0, 0.5025), r"devices\[0\] \(MN\)\.l: 0.5025 um is off the 0.005 um grid"),
    (resistor_with("l", 0.515), r"devices\[0\] \(RH\)\.l: 0.515 um is off the 0.01 um grid"),
    (resistor_with("w", 0.4), r"devices\[0\] \(RH\)\.w: 0.4 um, but sky130_fd_pr__res_high_po_0p35 is drawn only at w 0.35"),
], ids=["mos-w-off-grid", "mos-l-off-grid", "res-l-odd-5nm", "res-w-wide"])
def test_both_checks_refuse_the_same_size(tmp_path, cell, message):
    with pytest.raises(cellnet.CellNetError, match=message):
        cellnet.validate(cell)
    netlist = tmp_path / "cell.json"
    netlist.write_text(json.dumps(cell))
    run = build(netlist, tmp_path, cell=cell["cell"])
    assert run.returncode == 1, run.stdout + run.stderr
    assert re.search(message, run.stderr), run.stderr


def test_both_checks_take_the_grid_sizes(tmp_path):
    cellnet.validate(mos_cell(1.005, 0.505))
    cellnet.validate(resistor_with("l", 0.52))


@pytest.mark.parametrize("kind", ["pmos", "res"])
def test_both_checks_refuse_a_device_in_the_wrong_row(tmp_path, kind):
    cell = mos_cell(1.0, 1.0)
    cell["rows"][0]["kind"] = kind
    with pytest.raises(cellnet.CellNetError, match=rf"devices\[0\] \(MN\)\.row: an nfet cannot sit in the {kind} row n"):
        cellnet.validate(cell)
    netlist = tmp_path / "cell.json"
    netlist.write_text(json.dumps(cell))
    run = build(netlist, tmp_path, cell=cell["cell"])
    assert run.returncode == 1, run.stdout + run.stderr
    assert re.search(rf"devices\[0\] \(MN\)\.row: a sky130_fd_pr__nfet_01v8 cannot sit in the {kind} row n",
                     run.stderr), run.stderr
