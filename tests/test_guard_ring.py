import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ophel_sizer import spice

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "guard_ring_check.py"
CASES = ROOT / "tests" / "cases" / "guard_ring"
PAIR = CASES / "pair.json"
MAGICRC = spice.find_kit().root / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
REAL_GDS = ROOT / "build" / "gds" / "cfta1.gds"
REAL_NETLIST = ROOT / "build" / "netlist" / "cfta1.json"

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

INNER = (-1000, -1000, 5000, 2500)  # ring hole around both devices, nm
WIDTH = 300


def run_check(gds, netlist=PAIR):
    result = subprocess.run(
        [sys.executable, str(CHECK), str(gds), str(netlist)],
        capture_output=True,
        text=True,
        timeout=300,
    )
    lines = result.stdout.strip().splitlines()
    assert lines, f"no output from the check (stderr: {result.stderr})"
    return result.returncode, lines[-1], result.stdout


def assert_pass(gds, netlist=PAIR):
    code, last, text = run_check(gds, netlist)
    assert last == "GUARD RING PASS", text
    assert code == 0, text


def assert_fail(gds, words, netlist=PAIR):
    code, last, text = run_check(gds, netlist)
    assert last.startswith("GUARD RING FAIL: "), text
    assert words in last, text
    assert code != 0, text
    return text


# DRAWING
class Drawing:
    def __init__(self, name="guard_pair"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*LAYERS[layer])
        (cell or self.top).shapes(index).insert(db.Box(x1, y1, x2, y2))

    def label(self, layer, text, x, y, cell=None):
        index = self.layout.layer(LAYERS[layer][0], 5)
        (cell or self.top).shapes(index).insert(db.Text(text, x, y))

    def write(self, path):
        self.layout.write(str(path))
        return path


def nfet(drawing, x, gate, label=True, cell=None, y_label=4000):
    drawing.box("diff", x, 0, x + 1500, 1000, cell)
    drawing.box("nsdm", x - 125, -125, x + 1625, 1125, cell)
    drawing.box("poly", x + 500, -400, x + 1000, 1800, cell)

    # Gate lead
    drawing.box("licon", x + 665, 1465, x + 835, 1635, cell)
    drawing.box("li1", x + 585, 1385, x + 915, 1715, cell)
    drawing.box("mcon", x + 665, 1465, x + 835, 1635, cell)
    drawing.box("met1", x + 550, 1385, x + 950, y_label + 200, cell)
    if label:
        drawing.label("met1", gate, x + 750, y_label, cell)

    # Drain
    drawing.box("licon", x + 165, 415, x + 335, 585, cell)
    drawing.box("li1", x + 85, 335, x + 415, 665, cell)
    drawing.label("li1", "da", x + 250, 500, cell)


def ring_sides(inner, gap, kiss):
    x1, y1, x2, y2 = inner
    w = WIDTH
    left = x1 if kiss else x1 - w
    sides = [(left, y1 - w, x2 + w, y1), (x1 - w, y1, x1, y2), (x2, y1, x2 + w, y2)]
    if gap:
        middle = (x1 + x2) // 2
        return sides + [(left, y2, middle, y2 + w), (middle + gap, y2, x2 + w, y2 + w)]
    return sides + [(left, y2, x2 + w, y2 + w)]


def ring(drawing, inner=INNER, gap=0, implant="psdm", implant_gap=0, kiss=False, tie="vss", cell=None):
    x1, y1, x2, y2 = inner
    w = WIDTH
    for side in ring_sides(inner, gap, kiss):
        drawing.box("tap", *side, cell=cell)
        drawing.box("li1", *side, cell=cell)

    # The implant on a side with a gap is not grown along the ring, because growing it would close the gap.
    for sx1, sy1, sx2, sy2 in ring_sides(inner, implant_gap, kiss):
        grow = 0 if implant_gap and sy1 == y2 else 125
        drawing.box(implant, sx1 - grow, sy1 - 125, sx2 + grow, sy2 + 125, cell)

    # Tie on the left side
    middle_y = (y1 + y2) // 2
    cut = (x1 - w + 65, middle_y - 85, x1 - w + 235, middle_y + 85)
    drawing.box("licon", *cut, cell=cell)
    if tie is None:
        return
    drawing.box("met1", x1 - w - 200, middle_y - 200, x1, middle_y + 200, cell)
    if tie == "floating":
        drawing.label("met1", "vss", x1 - w - 100, middle_y, cell)
        return
    drawing.box("mcon", *cut, cell=cell)
    drawing.label("met1", tie, x1 - w - 100, middle_y, cell)


def vss_rail(drawing):
    drawing.box("met1", -3000, -3000, 6000, -2600)
    drawing.label("met1", "vss", -2800, -2800)


def pair(drawing, shift=0, labels=("inp", "inn")):
    nfet(drawing, 0, "inp", label="inp" in labels)
    nfet(drawing, 2500 + shift, "inn", label="inn" in labels)


# MAGIC CASES
def magic_gds(directory, guard, ring_kind):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH, so the Magic-drawn cases cannot be made")
    assert MAGICRC.is_file(), f"kit magicrc missing: {MAGICRC}"
    directory.mkdir()
    out = directory / "guard_pair.gds"
    script = directory / "run.tcl"
    script.write_text(
        "set cellname guard_pair\n"
        f"set guard {guard}\n"
        f"set ring {ring_kind}\n"
        f"set out {out}\n"
        f"source {CASES / 'magic_pair.tcl'}\n"
    )
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
        cwd=directory,
        capture_output=True,
        text=True,
        stdin=subprocess.DEVNULL,
        timeout=300,
    )
    (directory / "magic.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"magic failed, see {directory / 'magic.log'}"
    assert out.is_file(), f"magic wrote no GDS, see {directory / 'magic.log'}"
    return out


@pytest.fixture(scope="module")
def magic_cases(tmp_path_factory):
    base = tmp_path_factory.mktemp("magic")
    return {
        "guarded": magic_gds(base / "guarded", 1, "none"),
        "bare": magic_gds(base / "bare", 0, "none"),
        "ring": magic_gds(base / "ring", 0, "closed"),
        "ring_gap": magic_gds(base / "ring_gap", 0, "gap"),
    }


def test_magic_generator_draws_a_p_tap_ring(magic_cases):
    layout = db.Layout()
    layout.read(str(magic_cases["guarded"]))
    top = layout.cell("guard_pair")
    tap = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["tap"])))
    psdm = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["psdm"])))
    rings = [polygon for polygon in tap.merged(True, 0).each() if polygon.holes()]
    assert len(rings) == 2
    assert (tap - psdm).is_empty()


def test_magic_guard_rings_pass(magic_cases):
    assert_pass(magic_cases["guarded"])


def test_magic_without_guard_fails(magic_cases):
    assert_fail(magic_cases["bare"], "not enclosed by a closed guard ring")


def test_magic_painted_ring_passes(magic_cases):
    assert_pass(magic_cases["ring"])


def test_magic_painted_ring_with_gap_fails(magic_cases):
    assert_fail(magic_cases["ring_gap"], "not enclosed by a closed guard ring")


# DRAWN CASES
def test_closed_tied_ring_passes(tmp_path):
    drawing = Drawing()
    pair(drawing)
    ring(drawing)
    _, _, text = run_check(drawing.write(tmp_path / "pair.gds"))
    assert "2 transistors lie inside" in text
    assert_pass(tmp_path / "pair.gds")


def test_ring_removed_fails(tmp_path):
    drawing = Drawing()
    pair(drawing)
    vss_rail(drawing)
    text = assert_fail(drawing.write(tmp_path / "bare.gds"), "not enclosed by a closed guard ring")
    assert "gate inp" in text and "gate inn" in text


@pytest.mark.parametrize("gap", [5, 300])
def test_ring_with_gap_fails(tmp_path, gap):
    drawing = Drawing()
    pair(drawing)
    ring(drawing, gap=gap)
    assert_fail(drawing.write(tmp_path / "gap.gds"), "not enclosed by a closed guard ring")


def test_ring_closed_only_at_corners_fails(tmp_path):
    drawing = Drawing()
    pair(drawing)
    ring(drawing, kiss=True)
    assert_fail(drawing.write(tmp_path / "kiss.gds"), "not enclosed by a closed guard ring")


def test_n_tap_ring_fails(tmp_path):
    drawing = Drawing()
    pair(drawing)
    ring(drawing, implant="nsdm")
    assert_fail(drawing.write(tmp_path / "ntap.gds"), "not enclosed by a closed guard ring")


def test_ring_with_implant_gap_fails(tmp_path):
    drawing = Drawing()
    pair(drawing)
    ring(drawing, implant_gap=5)
    assert_fail(drawing.write(tmp_path / "implant_gap.gds"), "not enclosed by a closed guard ring")


def test_diffusion_touching_ring_edge_passes(tmp_path):
    drawing = Drawing()
    pair(drawing, shift=INNER[2] - 4000)
    ring(drawing)
    assert_pass(drawing.write(tmp_path / "touch.gds"))


def test_diffusion_into_ring_fails(tmp_path):
    drawing = Drawing()
    pair(drawing, shift=INNER[2] - 4000 + 5)
    ring(drawing)
    text = assert_fail(drawing.write(tmp_path / "overlap.gds"), "not enclosed by a closed guard ring")
    assert "gate inn" in text and "gate inp" not in text


@pytest.mark.parametrize(
    "inner, outside",
    [((-1000, -1000, 2000, 2500), "inn"), ((1900, -1000, 5000, 2500), "inp")],
)
def test_one_device_outside_fails_in_either_order(tmp_path, inner, outside):
    drawing = Drawing()
    pair(drawing)
    ring(drawing, inner=inner)
    text = assert_fail(drawing.write(tmp_path / "half.gds"), "not enclosed by a closed guard ring")
    assert f"gate {outside} is not enclosed" in text
    assert [line.startswith("  transistor") for line in text.splitlines()].count(True) == 1


def test_two_ring_entries_one_failing(tmp_path):
    drawing = Drawing()
    pair(drawing)
    ring(drawing, inner=(-1000, -1000, 2000, 2500))
    text = assert_fail(drawing.write(tmp_path / "half.gds"), "inn_ring", CASES / "two_rings.json")
    assert "inp_ring: pass" in text
    assert "inn_ring: fail" in text


def test_floating_ring_fails(tmp_path):
    drawing = Drawing()
    pair(drawing)
    ring(drawing, tie="floating")
    assert_fail(drawing.write(tmp_path / "floating.gds"), "is not tied to vss but to no labelled net")


def test_ring_tied_to_other_net_fails(tmp_path):
    drawing = Drawing()
    pair(drawing)
    ring(drawing, tie="vdd")
    vss_rail(drawing)
    assert_fail(drawing.write(tmp_path / "vdd.gds"), "is not tied to vss but to net vdd")


@pytest.mark.parametrize("tied", ["inner", "outer"])
def test_any_enclosing_tied_ring_passes(tmp_path, tied):
    drawing = Drawing()
    pair(drawing)
    outer = (-2000, -2000, 6000, 3500)
    ring(drawing, tie="vss" if tied == "inner" else None)
    ring(drawing, inner=outer, tie="vss" if tied == "outer" else None)
    assert_pass(drawing.write(tmp_path / "nested.gds"))


def test_nested_rings_both_floating_fail(tmp_path):
    drawing = Drawing()
    pair(drawing)
    ring(drawing, tie=None)
    ring(drawing, inner=(-2000, -2000, 6000, 3500), tie=None)
    vss_rail(drawing)
    assert_fail(drawing.write(tmp_path / "nested.gds"), "is not tied to vss")


# LABELS AND INPUTS
def test_missing_ring_net_label_fails(tmp_path):
    drawing = Drawing()
    pair(drawing)
    ring(drawing, tie=None)
    assert_fail(drawing.write(tmp_path / "unlabelled.gds"), "has no label vss in the top cell")


def test_ring_net_label_only_in_subcell_fails(tmp_path):
    drawing = Drawing()
    inner = drawing.layout.create_cell("guard_core")
    nfet(drawing, 0, "inp", cell=inner)
    nfet(drawing, 2500, "inn", cell=inner)
    ring(drawing, cell=inner)
    drawing.top.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    assert_fail(drawing.write(tmp_path / "subcell.gds"), "has no label vss in the top cell")


def test_ring_in_subcell_with_top_labels_passes(tmp_path):
    drawing = Drawing()
    inner = drawing.layout.create_cell("guard_core")
    nfet(drawing, 0, "inp", cell=inner, label=False)
    nfet(drawing, 2500, "inn", cell=inner, label=False)
    ring(drawing, tie=None, cell=inner)
    drawing.box("mcon", -1235, 665, -1065, 835, inner)
    drawing.box("met1", -1500, 550, -1000, 950, inner)
    drawing.top.insert(db.CellInstArray(inner.cell_index(), db.Trans(db.Vector(10000, 20000))))
    drawing.label("met1", "vss", 10000 - 1400, 20000 + 750)
    drawing.label("met1", "inp", 10000 + 750, 20000 + 4000)
    drawing.label("met1", "inn", 10000 + 3250, 20000 + 4000)
    assert_pass(drawing.write(tmp_path / "hierarchy.gds"))


def test_ring_net_label_on_nothing_fails(tmp_path):
    drawing = Drawing()
    pair(drawing)
    ring(drawing, tie=None)
    drawing.label("met1", "vss", -8000, -8000)
    assert_fail(drawing.write(tmp_path / "stray.gds"), "label vss")


def test_unlabelled_gate_net_fails(tmp_path):
    drawing = Drawing()
    pair(drawing, labels=("inp",))
    ring(drawing)
    assert_fail(drawing.write(tmp_path / "no_inn.gds"), "gate net inn has no label")


def test_gates_matching_no_device_fail(tmp_path):
    drawing = Drawing()
    pair(drawing)
    ring(drawing)
    gds = drawing.write(tmp_path / "pair.gds")
    assert_fail(gds, "no transistor has its gate on da", CASES / "gates_on_drain.json")


def test_missing_gds_fails(tmp_path):
    missing = tmp_path / "absent.gds"
    assert_fail(missing, f"cannot read GDS {missing}")


@pytest.mark.parametrize("content", [b"this is not a stream file\n", b""])
def test_garbled_gds_fails(tmp_path, content):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(content)
    assert_fail(gds, f"cannot read GDS {gds}")


def test_truncated_gds_fails(tmp_path):
    drawing = Drawing()
    pair(drawing)
    ring(drawing)
    gds = drawing.write(tmp_path / "whole.gds")
    cut = tmp_path / "cut.gds"
    cut.write_bytes(gds.read_bytes()[: gds.stat().st_size // 2])
    assert_fail(cut, str(cut))


def test_wrong_top_cell_fails(tmp_path):
    drawing = Drawing("other_cell")
    pair(drawing)
    ring(drawing)
    assert_fail(drawing.write(tmp_path / "other.gds"), "no cell named guard_pair")


def test_garbled_json_fails(tmp_path):
    drawing = Drawing()
    pair(drawing)
    ring(drawing)
    gds = drawing.write(tmp_path / "pair.gds")
    garbled = CASES / "garbled.json"
    assert_fail(gds, f"{garbled}: not JSON", garbled)


@pytest.mark.parametrize(
    "change, words",
    [
        (lambda cell: cell.pop("rings"), "rings: no guard ring to check"),
        (lambda cell: cell["rings"][0].pop("gates"), "rings[0].gates"),
        (lambda cell: cell["rings"][0].update(gates="inp"), "rings[0].gates"),
        (lambda cell: cell["rings"][0].update(net="nowhere"), "rings[0].net"),
    ],
)
def test_bad_ring_entry_fails(tmp_path, change, words):
    drawing = Drawing()
    pair(drawing)
    ring(drawing)
    gds = drawing.write(tmp_path / "pair.gds")
    cell = json.loads(PAIR.read_text())
    change(cell)
    netlist = tmp_path / "pair.json"
    netlist.write_text(json.dumps(cell))
    assert_fail(gds, f"{netlist}: {words}", netlist)


def test_wrong_argument_count_fails():
    result = subprocess.run([sys.executable, str(CHECK)], capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert result.stdout.strip().splitlines()[-1].startswith("GUARD RING FAIL: ")


def test_exception_inside_check_fails(tmp_path, monkeypatch, capsys):
    drawing = Drawing()
    pair(drawing)
    ring(drawing)
    gds = drawing.write(tmp_path / "pair.gds")
    spec = importlib.util.spec_from_file_location("guard_ring_check", CHECK)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)

    def broken(layout, top):
        raise RuntimeError("extraction broke")

    monkeypatch.setattr(module, "extract", broken)
    assert module.main([str(gds), str(PAIR)]) != 0
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert last.startswith(f"GUARD RING FAIL: error while checking {gds}")
    assert "extraction broke" in last


# REAL CELL
# A cell that was not built fails here, so that this file never passes with nothing checked.
def test_cfta1_pair_is_guarded():
    assert REAL_GDS.is_file(), f"{REAL_GDS} is missing: run make first"
    assert REAL_NETLIST.is_file(), f"{REAL_NETLIST} is missing: run make first"
    assert_pass(REAL_GDS, REAL_NETLIST)
