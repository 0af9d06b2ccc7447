from pathlib import Path

import pytest

from ophel_sizer import resnoise

ROOT = Path(__file__).resolve().parents[1]
BUILT = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in ("biquad", "cfta1", "cfta2")]

BLOCK = """* two levels of cells
.subckt cell p q vss
XR1 p mid vss sky130_fd_pr__res_xhigh_po_0p35 L=10.5 mult=1 m=1
XR2 mid q vss sky130_fd_pr__res_xhigh_po_0p35
+ L=30.5 mult=1 m=1
XRH p q vss sky130_fd_pr__res_high_po_0p35 L=15 mult=1 m=1
.ends cell
.subckt block a b vss
xc1 a b vss cell
xc2 b vss vss cell
.ends block
"""


def netlist(tmp_path, text=BLOCK):
    path = tmp_path / "block.spice"
    path.write_text(text)
    return path


def test_resistors_are_flattened_with_their_nets_and_lengths(tmp_path):
    found = resnoise.find_resistors(resnoise.read_subckts([netlist(tmp_path)]), "block", ["in", "out", "0"], "xdut")
    assert found == [
        {"name": "xdut.xc1.xr1", "a": "in", "b": "xdut.xc1.mid", "l": 10.5},
        {"name": "xdut.xc1.xr2", "a": "xdut.xc1.mid", "b": "out", "l": 30.5},
        {"name": "xdut.xc2.xr1", "a": "out", "b": "xdut.xc2.mid", "l": 10.5},
        {"name": "xdut.xc2.xr2", "a": "xdut.xc2.mid", "b": "0", "l": 30.5},
    ]


@pytest.mark.parametrize("change", ["mult=2 m=1", "mult=1 m=3"])
def test_a_multiple_resistor_fails(tmp_path, change):
    path = netlist(tmp_path, BLOCK.replace("L=10.5 mult=1 m=1", f"L=10.5 {change}"))
    with pytest.raises(resnoise.NetlistError, match="xdut.xc1.xr1: .* of multiple"):
        resnoise.find_resistors(resnoise.read_subckts([path]), "block", ["in", "out", "0"], "xdut")


def test_a_resistor_without_its_length_fails(tmp_path):
    path = netlist(tmp_path, BLOCK.replace("+ L=30.5 mult=1 m=1", "+ mult=1 m=1"))
    with pytest.raises(resnoise.NetlistError, match="without two terminals, a body and its L"):
        resnoise.find_resistors(resnoise.read_subckts([path]), "block", ["in", "out", "0"], "xdut")


def test_wrong_port_count_and_missing_cell_fail(tmp_path):
    subckts = resnoise.read_subckts([netlist(tmp_path)])
    with pytest.raises(resnoise.NetlistError, match="connects 2 nets to the 3 ports of block"):
        resnoise.find_resistors(subckts, "block", ["in", "out"], "xdut")
    with pytest.raises(resnoise.NetlistError, match="no subcircuit nocell"):
        resnoise.find_resistors(subckts, "nocell", ["in"], "xdut")


def test_missing_netlist_or_dut_fails(tmp_path):
    with pytest.raises(resnoise.NetlistError, match="no such netlist"):
        resnoise.read_subckts([tmp_path / "none.spice"])
    bench = tmp_path / "bench.spice"
    bench.write_text("* no dut\nr1 a 0 1k\n")
    with pytest.raises(resnoise.NetlistError, match="no xdut instance"):
        resnoise.dut_line(bench)


def test_the_block_holds_the_degeneration_resistors_and_the_string():
    assert all(path.exists() for path in BUILT), "the schematic netlists are missing: run make first"
    nets, cell = resnoise.dut_line(ROOT / "benches" / "biquad_dut.spice")
    found = resnoise.find_resistors(resnoise.read_subckts(BUILT), cell, nets, "xdut")
    string = [r for r in found if r["name"].startswith("xdut.xrdv")]
    assert len(found) == 78 and len(string) == 16
