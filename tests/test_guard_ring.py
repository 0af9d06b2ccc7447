import importlib.util
import json
import os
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
ROWS = ROOT / "tests" / "cases" / "pair_rows" / "rows.json"

spec = importlib.util.spec_from_file_location("guard_ring_check", CHECK)
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)
LAYERS, LABEL_LAYERS = check.kit_layers()


INNER = (-1000, -1000, 5000, 2500)  # ring hole around both devices, nm
WIDTH = 300


def run_check(gds, netlist=PAIR, env=None):
    result = subprocess.run(
        [sys.executable, str(CHECK), str(gds), str(netlist)],
        capture_output=True,
        text=True,
        timeout=300,
        env=env,
    )
    lines = result.stdout.strip().splitlines()
    assert lines, f"no output from the check (stderr: {result.stderr})"
    return result.returncode, lines[-1], result.stdout


def assert_pass(gds, netlist=PAIR):
    code, last, text = run_check(gds, netlist)
    assert last == "GUARD RING PASS", text
    assert code == 0, text


def assert_fail(gds, words, netlist=PAIR, env=None):
    code, last, text = run_check(gds, netlist, env)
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
        index = self.layout.layer(*LABEL_LAYERS[layer][0])
        (cell or self.top).shapes(index).insert(db.Text(text, x, y))

    def write(self, path):
        self.layout.write(str(path))
        return path


def nfet(drawing, x, gate, label=True, cell=None, y_label=4000, y=0):
    def box(layer, x1, y1, x2, y2):
        drawing.box(layer, x + x1, y + y1, x + x2, y + y2, cell)

    box("diff", 0, 0, 1500, 1000)
    box("nsdm", -125, -125, 1625, 1125)
    box("poly", 500, -400, 1000, 1800)

    # Gate lead
    box("licon1", 665, 1465, 835, 1635)
    box("li1", 585, 1385, 915, 1715)
    box("mcon", 665, 1465, 835, 1635)
    box("met1", 550, 1385, 950, y_label + 200)
    if label:
        drawing.label("met1", gate, x + 750, y + y_label, cell)

    # Drain
    box("licon1", 165, 415, 335, 585)
    box("li1", 85, 335, 415, 665)
    drawing.label("li1", "da", x + 250, y + 500, cell)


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
    drawing.box("licon1", *cut, cell=cell)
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


# PAIR ROWS
GATES = {"A": "z", "B": "vref", "D": "vss", "x": "q"}
PITCH = 2000  # finger pitch along a row, nm
ROW_PITCH = 6000
FULL = "DABBAABBAD"


def pair_rows(path, *readings):
    drawing = Drawing("pair_rows")
    for r, reading in enumerate(readings):
        for i, kind in enumerate(reading):
            nfet(drawing, PITCH * i, GATES[kind], y=ROW_PITCH * r)
    width = PITCH * max(len(reading) for reading in readings)
    ring(drawing, inner=(-1000, -1000, width, ROW_PITCH * (len(readings) - 1) + 2500))
    return drawing.write(path)


def test_abba_rows_with_dummies_pass(tmp_path):
    gds = pair_rows(tmp_path / "rows.gds", FULL, FULL)
    _, _, text = run_check(gds, ROWS)
    assert "pair_ring row pair0: pass, a dummy on vss at each end and 2 ABBA units" in text
    assert "pair_ring row pair1: pass" in text
    assert_pass(gds, ROWS)


@pytest.mark.parametrize(
    "lower, upper, words",
    [
        ("ABBAABBAD", FULL, "row pair0: no dummy at the left end"),
        (FULL, "DABBAABBA", "row pair1: no dummy at the right end"),
        ("ABBAABBA", FULL, "row pair0: no dummy at the left end (and 1 more)"),
        ("ADBBAABBAD", FULL, "row pair0: no dummy at the left end (and 1 more)"),
        ("DABABABBAD", FULL, "row pair0: unit 1 from the left reads ABAB, not ABBA"),
        (FULL, "DABBABABAD", "row pair1: unit 2 from the left reads BABA, not ABBA"),
        (FULL, "DABBAABABD", "row pair1: unit 2 from the left reads ABAB, not ABBA"),
        ("DABBABBAD", FULL, "row pair0: holds 3 A (z) and 4 B (vref) fingers where the netlist has 4 of each"),
        ("DABBAABBAABBAD", FULL, "row pair0: holds 6 A (z) and 6 B (vref) fingers where the netlist has 4 of each"),
        ("DABBADABBAD", FULL, "row pair0: finger 6 from the left at (10.750, 0.500) um has its gate on net vss"),
        (FULL, "DABBAxBBAD", "row pair1: finger 6 from the left at (10.750, 6.500) um has its gate on net q"),
    ],
)
def test_wrong_pair_row_fails(tmp_path, lower, upper, words):
    assert_fail(pair_rows(tmp_path / "rows.gds", lower, upper), words, ROWS)


@pytest.mark.parametrize("readings, count", [((FULL,), "1 row"), ((FULL, FULL, FULL), "3 rows")])
def test_row_count_unlike_netlist_fails(tmp_path, readings, count):
    gds = pair_rows(tmp_path / "rows.gds", *readings)
    assert_fail(gds, f"the layout holds {count} of z and vref fingers, but the netlist lists 2 (pair0, pair1)", ROWS)


def test_rows_listed_out_of_order_are_read_bottom_to_top(tmp_path):
    cell = json.loads(ROWS.read_text())
    cell["rings"][0]["rows"] = ["pair1", "pair0"]
    netlist = tmp_path / "rows.json"
    netlist.write_text(json.dumps(cell))
    gds = pair_rows(tmp_path / "rows.gds", FULL, "DABBAABBA")
    assert_fail(gds, "row pair1: no dummy at the right end", netlist)


@pytest.mark.parametrize(
    "change, words",
    [
        (lambda cell: cell["devices"].pop(2), "row pair0 holds 4 z and 3 vref fingers, not whole ABBA units"),
        (lambda cell: cell["devices"][1]["pins"].update(g="vref"), "row pair0 holds 3 z and 5 vref fingers"),
        (lambda cell: [cell["devices"].pop(1) for _ in range(8)], "row pair0 holds 0 z and 0 vref fingers"),
        (lambda cell: cell["rings"][0].update(gates=["z"]), "rings[0].gates: an ABBA row needs exactly two gate nets"),
        (lambda cell: cell["rings"][0].update(rows="pair0"), "rings[0].rows"),
        (lambda cell: cell["rings"][0].update(rows={"pair0": 1}), "rings[0].rows: must be a list of row names"),
    ],
)
def test_bad_row_entry_fails(tmp_path, change, words):
    gds = pair_rows(tmp_path / "rows.gds", FULL, FULL)
    cell = json.loads(ROWS.read_text())
    change(cell)
    netlist = tmp_path / "rows.json"
    netlist.write_text(json.dumps(cell))
    assert_fail(gds, words, netlist)


# KIT LAYER TABLE
def kit_copy(tmp_path, edit=None):
    source = check.layer_file()
    root = tmp_path / "pdk"
    target = root / source.relative_to(source.parents[4])
    target.parent.mkdir(parents=True)
    if edit is not None:
        target.write_text(edit(source.read_text()))
    return {**os.environ, "PDK_ROOT": str(root)}, target


def test_missing_layer_table_fails(tmp_path):
    env, target = kit_copy(tmp_path)
    gds = pair_rows(tmp_path / "rows.gds", FULL, FULL)
    assert_fail(gds, f"the kit's KLayout layer table {target} is missing", ROWS, env)


def test_unset_pdk_root_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    gds = pair_rows(tmp_path / "rows.gds", FULL, FULL)
    assert_fail(gds, "PDK_ROOT is not set", ROWS, env)


@pytest.mark.parametrize(
    "edit, words",
    [
        (lambda text: text.replace("<name>tap.drawing - 65/44</name>", "<name>tap.other</name>"), "has no tap.drawing"),
        (lambda text: text.replace("<source>65/44@1</source>", "<source>65/4x@1</source>"), "tap.drawing has the source"),
        (lambda text: text.replace("<name>met1.res - 68/13</name>", "<name>met1.pin - 68/13</name>"),
         "met1.pin is listed on 68/13@1 and 68/16@1"),
        (lambda text: text[: len(text) // 2], "cannot read the kit's KLayout layer table"),
    ],
)
def test_broken_layer_table_fails(tmp_path, edit, words):
    env, _ = kit_copy(tmp_path, edit)
    gds = pair_rows(tmp_path / "rows.gds", FULL, FULL)
    assert_fail(gds, words, ROWS, env)


# REAL CELL
# A cell that was not built fails here, so that this file never passes with nothing checked.
def test_cfta1_pair_is_guarded():
    assert REAL_GDS.is_file(), f"{REAL_GDS} is missing: run make first"
    assert REAL_NETLIST.is_file(), f"{REAL_NETLIST} is missing: run make first"
    assert_pass(REAL_GDS, REAL_NETLIST)


@pytest.mark.parametrize("name", ["cfta1", "cfta2"])
def test_real_pair_rows_pass(name):
    gds, netlist = ROOT / "build" / "gds" / f"{name}.gds", ROOT / "build" / "netlist" / f"{name}.json"
    assert gds.is_file() and netlist.is_file(), f"{gds} or {netlist} is missing: run make first"
    _, _, text = run_check(gds, netlist)
    for row in json.loads(netlist.read_text())["rings"][0]["rows"]:
        assert f"pair_ring row {row}: pass, a dummy on vss at each end" in text
    assert_pass(gds, netlist)
