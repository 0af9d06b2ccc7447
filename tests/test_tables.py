import json
import math
from pathlib import Path

import numpy as np
import pytest

from ophel_sizer import cli, crosscheck, lookup, spice, tabledoc, tables

ROOT = Path(__file__).resolve().parents[1]
SLICE = ROOT / "tests" / "cases" / "tables"
BUILT = ROOT / "build" / "tables"
POINT = {"l": 1.0, "vds": 0.5, "vsb": 0.2}


def built_folder():
    assert (BUILT / "tt.npz").is_file(), f"{BUILT / 'tt.npz'} is missing: run make tables first"
    return BUILT


# SECOND SIMULATION

@pytest.fixture(scope="module", params=[("slice", "tt"), ("built", "tt"), ("built", "ff")],
                ids=["slice-tt", "built-tt", "built-ff"])
def compared(request, tmp_path_factory):
    source, corner = request.param
    folder = SLICE if source == "slice" else built_folder()
    return crosscheck.compare(folder, tmp_path_factory.mktemp("direct"), corner=corner, gm_id=10, **POINT)


@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("figure, tolerance", [("id", 0.03), ("gm", 0.03), ("gm_id", 0.03), ("vdsat", 0.03),
                                               ("cgg", 0.03), ("ft", 0.03), ("n10k", 0.05), ("n100k", 0.05),
                                               ("n1g", 0.05)])
def test_point_against_direct_run(compared, device, figure, tolerance):
    table, direct = compared[device][figure]
    assert table == pytest.approx(direct, rel=tolerance)


SHORTEST = {device: tables.Grid().device_lengths(device)[0] for device in tables.DEVICES}


@pytest.fixture(scope="module")
def compared_short(tmp_path_factory):
    folder = built_folder()
    result = {}
    for l in sorted(set(SHORTEST.values())):
        devices = tuple(d for d, shortest in SHORTEST.items() if shortest == l)
        run = tmp_path_factory.mktemp(f"short_{l:g}")
        result.update(crosscheck.compare(folder, run, corner="tt", gm_id=10, l=l, vds=0.5, vsb=0.2,
                                         devices=devices))
    return result


@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("figure, tolerance", [("id", 0.03), ("gm", 0.03), ("n1g", 0.05)])
def test_shortest_length_against_direct_run(compared_short, device, figure, tolerance):
    table, direct = compared_short[device][figure]
    assert table == pytest.approx(direct, rel=tolerance)


@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("source, corner", [("slice", "tt"), ("built", "tt"), ("built", "ff")])
def test_noise_at_1_ghz_is_mostly_thermal(source, corner, device):
    """So a thermal density off by a factor of 2 cannot pass the 5 % bound there."""
    folder = SLICE if source == "slice" else built_folder()
    q = {name: lookup.look_up(device, corner, name, gm_id=10, folder=folder, **POINT)
         for name in ("sth_w", "sfl10k_w", "sfl100k_w")}
    flicker = q["sfl100k_w"] * (1e5 / crosscheck.THERMAL_HZ) ** math.log10(q["sfl10k_w"] / q["sfl100k_w"])
    assert q["sth_w"] / (q["sth_w"] + flicker) > 0.9


def test_ft_is_gm_over_two_pi_cgg_at_a_grid_point():
    table = tables.load(SLICE / "tt.npz")
    values = table.values["nfet_01v8"]
    i, j, m, n = 1, 0, 1, 36
    gm, cgg = values["gm"][i, j, m, n], values["cgg"][i, j, m, n]
    ft = lookup.look_up("nfet_01v8", "tt", "ft", vgs=float(table.vgs[n]), l=float(table.lengths["nfet_01v8"][i]),
                        vsb=float(table.vsb[j]), vds=float(table.vds[m]), folder=SLICE)
    assert ft == pytest.approx(gm / (2 * math.pi * cgg), rel=1e-6)
    assert 1e8 < ft < 1e11


def test_thermal_noise_factor_at_gm_id_8_is_near_the_kit_factor():
    gamma = lookup.look_up("nfet_01v8", "tt", "gamma", gm_id=8, folder=SLICE, **POINT)
    assert 1.5 < gamma < 3.0


# MODEL LOADS

TINY = tables.Grid(devices=("nfet_01v8",), lengths=(1.0,), vgs=(0.6, 0.8), vds=(0.3, 0.6), vsb=(0.0, 0.3))


@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tiny")
    before = len(spice.started())
    paths = tables.build_all(["tt", "ss", "ff"], folder, TINY, log=lambda line: None)
    return folder, paths, spice.started()[before:]


def test_one_model_load_per_deck(tiny):
    # each corner: the full grid, the narrow widths at DC, and the resistors and capacitors
    _, paths, runs = tiny
    assert sorted(run.deck.parent.name for run in runs) == sorted(
        f"run_{corner}{kind}" for corner in ("tt", "ss", "ff") for kind in ("", "_narrow", "_passives"))
    assert all(run.libraries == 1 for run in runs)
    for path, name in zip(paths, ["tt", "ss", "ff"]):
        assert tables.load(path).meta["corner"] == name
    assert tables.load(paths[1]).meta["temp_c"] == 85


def copy_run(tiny, target):
    source = tiny[0] / "run_tt"
    target.mkdir()
    for name in ("dc.txt", "noise.txt", "ac.txt"):
        (target / name).write_text((source / name).read_text())
    return target


def test_assembled_run_matches_its_files(tiny, tmp_path):
    folder = copy_run(tiny, tmp_path / "run")
    values = tables.assemble(TINY, folder)["nfet_01v8"]
    assert values["id"].shape == (1, 2, 2, 2)
    assert np.all(values["id"][0, :, :, 1] > values["id"][0, :, :, 0])


@pytest.mark.parametrize("name, damage, message", [
    ("dc.txt", lambda text: text.replace(" 8.00000000e-01", " 8.10000000e-01", 1), "does not follow the VGS grid"),
    ("dc.txt", lambda text: text[:text.rindex(" v-sweep")], "3 sweeps, not 4"),
    ("noise.txt", lambda text: text[:text.rindex(" frequency")], "7 analyses, not 8"),
    ("noise.txt", lambda text: text.replace(" 1.00000000e+05", " 2.00000000e+05", 1), "frequencies are not"),
    ("ac.txt", lambda text: text.replace(" 1.00000000e+06", " 1.00000000e+03", 1), "frequency is not"),
    ("ac.txt", lambda text: text.replace("frequency", "freq", 1), "header does not name"),
])
def test_damaged_run_fails(tiny, tmp_path, name, damage, message):
    folder = copy_run(tiny, tmp_path / "run")
    (folder / name).write_text(damage((folder / name).read_text()))
    with pytest.raises((tables.TableError, spice.SpiceError), match=message):
        tables.assemble(TINY, folder)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text[:text.rindex(" v-sweep")], "3 sweeps, not 4"),
    (lambda text: text.replace(" 8.00000000e-01", " 8.10000000e-01", 1), "does not follow the VGS grid"),
])
def test_damaged_narrow_run_fails(tiny, tmp_path, damage, message):
    source = tiny[0] / "run_tt_narrow" / "narrow.txt"
    (tmp_path / "narrow.txt").write_text(damage(source.read_text()))
    assert tables.assemble_narrow(TINY, tiny[0] / "run_tt_narrow")["nfet_01v8"]["id"].shape == (1, 3, 2, 2, 2)
    with pytest.raises((tables.TableError, spice.SpiceError), match=message):
        tables.assemble_narrow(TINY, tmp_path)


def test_deck_loads_the_library_once_and_runs_one_thread():
    deck = tables.deck(tables.Grid(), tables.corner("ss"), spice.find_kit())
    assert spice.library_loads(deck) == 1
    assert ".temp 85" in deck
    spice.check_deck(deck)


def test_instances_skip_lengths_below_the_device_minimum():
    grid = tables.Grid(lengths=(0.15, 0.35, 1.0))
    assert grid.device_lengths("pfet_01v8_lvt") == (0.35, 1.0)
    assert grid.device_lengths("nfet_01v8") == (0.15, 0.35, 1.0)


# BAD INPUTS

def test_missing_table(tmp_path):
    with pytest.raises(lookup.LookUpError, match="no such table; run make tables"):
        lookup.look_up("nfet_01v8", "tt", "id_w", gm_id=10, folder=tmp_path, **POINT)
    with pytest.raises(tables.TableError, match="no such table"):
        tables.load(tmp_path / "tt.npz")


def test_garbled_table(tmp_path):
    (tmp_path / "tt.npz").write_bytes(b"PK\x03\x04 this is not a table")
    with pytest.raises(tables.TableError, match="not a table file"):
        lookup.look_up("nfet_01v8", "tt", "id_w", gm_id=10, folder=tmp_path, **POINT)


def rewrite(source, target, change):
    with np.load(source, allow_pickle=False) as data:
        arrays = {key: data[key] for key in data.files}
    change(arrays)
    np.savez(target, **arrays)
    return target


@pytest.mark.parametrize("change, message", [
    (lambda a: a.pop("nfet_01v8/gm"), "nfet_01v8 has no gm"),
    (lambda a: a.update({"nfet_01v8/gds": a["nfet_01v8/gds"][:, :, :, :-1]}), "has shape"),
    (lambda a: a.update({"vds": a["vds"][::-1]}), "axis vds is not a rising list"),
    (lambda a: a.update({"meta": np.array("{not json")}), "meta record is not JSON"),
    (lambda a: a.update({"meta": np.array(json.dumps({"format": 99, "kit": "sky130A", "corner": "tt",
                                                      "temp_c": 27, "width_um": 5}))}), "format 99"),
    (lambda a: a["pfet_01v8/id"].__setitem__((0, 0, 0, 5), np.nan), "not a number"),
    (lambda a: a.pop("meta"), "no meta"),
    (lambda a: a["pfet_01v8/sfl10k"].__setitem__((0, 0, 0, 0), 0.0), "sfl10k holds a zero"),
])
def test_damaged_table_fails(tmp_path, change, message):
    path = rewrite(SLICE / "tt.npz", tmp_path / "tt.npz", change)
    with pytest.raises(tables.TableError, match=message):
        tables.load(path)


def with_meta(tmp_path, name, **changes):
    def change(arrays):
        meta = json.loads(str(arrays["meta"]))
        arrays["meta"] = np.array(json.dumps(dict(meta, **changes)))
    return rewrite(SLICE / "tt.npz", tmp_path / name, change)


def test_table_of_another_corner_is_refused(tmp_path):
    with_meta(tmp_path, "ff.npz")
    with pytest.raises(lookup.LookUpError, match="holds the tt corner, not ff"):
        lookup.look_up("nfet_01v8", "ff", "id_w", gm_id=10, folder=tmp_path, **POINT)


def test_table_of_another_kit_is_refused(tmp_path):
    with_meta(tmp_path, "tt.npz", kit="nokit")
    with pytest.raises(lookup.LookUpError, match="built with the kit nokit"):
        lookup.look_up("nfet_01v8", "tt", "id_w", gm_id=10, folder=tmp_path, **POINT)


def test_unknown_corner():
    with pytest.raises(tables.TableError, match="corner 'xx' is not one of tt, ss, ff"):
        lookup.look_up("nfet_01v8", "xx", "id_w", gm_id=10, folder=SLICE, **POINT)
    with pytest.raises(tables.TableError, match="corner 'xx'"):
        tables.build("xx", Path("/nonexistent"))


def test_unknown_device_and_quantity():
    with pytest.raises(lookup.LookUpError, match="no such device"):
        lookup.look_up("nfet_05v0", "tt", "id_w", gm_id=10, folder=SLICE, **POINT)
    with pytest.raises(lookup.LookUpError, match="no quantity 'idw'"):
        lookup.look_up("nfet_01v8", "tt", "idw", gm_id=10, folder=SLICE, **POINT)
    with pytest.raises(lookup.LookUpError, match="exactly one of gm_id and vgs"):
        lookup.look_up("nfet_01v8", "tt", "id_w", gm_id=10, vgs=0.8, folder=SLICE, **POINT)


def test_kit_named_nokit():
    with pytest.raises(spice.KitError, match="has no kit named nokit"):
        spice.find_kit(name="nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.KitError, match="PDK_ROOT is not set"):
        spice.find_kit()


def test_pdk_root_empty(tmp_path):
    with pytest.raises(spice.KitError, match="has no kit named sky130A"):
        spice.find_kit(tmp_path)


def test_corners_from_a_bad_limits_file(tmp_path):
    with pytest.raises(tables.TableError, match="cannot read"):
        tables.corners(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[[corner]\n")
    with pytest.raises(tables.TableError, match="not TOML"):
        tables.corners(tmp_path / "bad.toml")
    (tmp_path / "empty.toml").write_text('kind = "analog"\n')
    with pytest.raises(tables.TableError, match="no corners"):
        tables.corners(tmp_path / "empty.toml")
    (tmp_path / "short.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(tables.TableError, match="has no temp"):
        tables.corners(tmp_path / "short.toml")


# RANGES

def slice_table():
    return tables.load(SLICE / "tt.npz")


@pytest.mark.parametrize("axis", ["l", "vds", "vsb"])
def test_each_axis_limit_holds_and_just_past_it_fails(axis):
    table = slice_table()
    values = {"l": table.lengths["nfet_01v8"], "vds": table.vds, "vsb": table.vsb}[axis]
    for edge, step in ((values[0], -0.01), (values[-1], 0.01)):
        point = dict(POINT, **{axis: float(edge)})
        lookup.look_up("nfet_01v8", "tt", "id_w", vgs=1.0, folder=SLICE, **point)
        point[axis] = float(edge) + step
        with pytest.raises(lookup.LookUpError, match=rf": {axis} = .* is outside the table"):
            lookup.look_up("nfet_01v8", "tt", "id_w", vgs=1.0, folder=SLICE, **point)


def test_length_between_table_lengths_is_refused():
    lookup.look_up("nfet_01v8", "tt", "id_w", vgs=1.0, folder=SLICE, **dict(POINT, l=2.0))
    with pytest.raises(lookup.LookUpError, match=r"l = 1.2 um is not a table length \(0.5, 1, 2 um\)"):
        lookup.look_up("nfet_01v8", "tt", "id_w", vgs=1.0, folder=SLICE, **dict(POINT, l=1.2))


def test_vgs_limits():
    table = slice_table()
    lookup.look_up("nfet_01v8", "tt", "id_w", vgs=float(table.vgs[-1]), folder=SLICE, **POINT)
    lookup.look_up("nfet_01v8", "tt", "id_w", vgs=float(table.vgs[0]), folder=SLICE, **POINT)
    with pytest.raises(lookup.LookUpError, match="vgs = 1.81 V is outside the table"):
        lookup.look_up("nfet_01v8", "tt", "id_w", vgs=1.81, folder=SLICE, **POINT)
    with pytest.raises(lookup.LookUpError, match="vgs = -0.01 V is outside the table"):
        lookup.look_up("nfet_01v8", "tt", "id_w", vgs=-0.01, folder=SLICE, **POINT)


def test_gm_id_limits():
    table = lookup.table("tt", SLICE)
    c = lookup.curves(table, "nfet_01v8", POINT["l"], POINT["vds"], POINT["vsb"])
    ratio = np.exp(c["gm"][0] - c["id"][0])
    top, bottom = float(ratio.max()), float(ratio.min())
    assert lookup.look_up("nfet_01v8", "tt", "gm_id", gm_id=top * 0.999, folder=SLICE, **POINT) == \
        pytest.approx(top * 0.999, rel=1e-3)
    assert lookup.look_up("nfet_01v8", "tt", "gm_id", gm_id=bottom * 1.001, folder=SLICE, **POINT) == \
        pytest.approx(bottom * 1.001, rel=1e-3)
    for target in (top * 1.001, bottom * 0.999):
        with pytest.raises(lookup.LookUpError, match="gm_id = .* is outside what the device reaches"):
            lookup.look_up("nfet_01v8", "tt", "vgs", gm_id=target, folder=SLICE, **POINT)


@pytest.mark.parametrize("curve", [[20.0, 10.0, 20.0, 10.0], [10.0, 20.0, 10.0, 20.0]])
def test_the_crossing_nearest_strong_inversion_is_taken_in_either_order(curve):
    vgs = lookup.solve_vgs([0.0, 0.1, 0.2, 0.3], curve, 15.0, "two crossings")
    assert 0.2 < vgs < 0.3


def test_a_flat_curve_gives_its_greatest_vgs():
    assert lookup.solve_vgs([0.0, 0.1, 0.2], [5.0, 5.0, 5.0], 5.0, "flat") == 0.2


def test_hump_of_pfet_at_ff_is_passed():
    # pfet_01v8 at ff rises by about 0.6 /V near VSG 1 V; a target above the rise lies in weak inversion.
    vgs = [0.9, 0.95, 1.0, 1.05, 1.1, 1.15]
    curve = [26.0, 22.0, 20.8, 21.4, 18.0, 13.0]
    assert lookup.solve_vgs(vgs, curve, 21.0, "hump") > 1.05
    assert lookup.solve_vgs(vgs, curve, 24.0, "hump") < 0.95


def test_vgs_and_gm_id_lookups_agree():
    vgs = lookup.look_up("nfet_01v8_lvt", "tt", "vgs", gm_id=12, folder=SLICE, **POINT)
    by_vgs = lookup.look_up("nfet_01v8_lvt", "tt", "gm_id", vgs=vgs, folder=SLICE, **POINT)
    assert by_vgs == pytest.approx(12, rel=1e-3)


def test_body_bias_raises_the_gate_voltage():
    low = lookup.look_up("nfet_01v8", "tt", "vgs", gm_id=12, folder=SLICE, l=1.0, vds=0.5, vsb=0.15)
    high = lookup.look_up("nfet_01v8", "tt", "vgs", gm_id=12, folder=SLICE, l=1.0, vds=0.5, vsb=0.35)
    assert 0.01 < high - low < 0.1


# WIDTH STUDY AND NOTE

def test_width_study_at_the_table_width_gives_the_table(tmp_path):
    study = crosscheck.width_study(SLICE, tmp_path, (5.0, 0.42), vds=0.6, vsb=0.15, devices=("nfet_01v8_lvt",))
    (same, ratio_same, shift_same), (narrow, ratio_narrow, _) = study["nfet_01v8_lvt"]
    assert ratio_same == pytest.approx(1.0, abs=0.01)
    assert abs(shift_same) < 0.002
    assert abs(ratio_narrow - 1.0) > 0.05


def test_note_needs_the_build_record(tmp_path):
    with pytest.raises(tabledoc.DocError, match="build.json is missing"):
        tabledoc.write(tmp_path, tmp_path / "doc")


@pytest.mark.parametrize("commit, message", [("0000000", "different commits"),
                                             (None, "uncommitted changes")])
def test_note_refuses_tables_of_another_or_unclean_commit(tmp_path, commit, message):
    table = tables.load(SLICE / "tt.npz")
    if commit is None:
        meta = dict(table.meta, commit=table.meta["commit"] + "+changes")
        rewrite(SLICE / "tt.npz", tmp_path / "tt.npz", lambda a: a.update({"meta": np.array(json.dumps(meta))}))
        commit = meta["commit"]
    else:
        (tmp_path / "tt.npz").write_bytes((SLICE / "tt.npz").read_bytes())
    (tmp_path / "build.json").write_text(json.dumps({"corners": ["tt"], "commit": commit}))
    with pytest.raises(tabledoc.DocError, match=message):
        tabledoc.write(tmp_path, tmp_path / "doc")


# COMMAND LINE

def test_command_line_look_up(capsys):
    assert cli.main(["look-up", "nfet_01v8", "tt", "id_w", "--gm-id", "10", "--l", "1", "--vds", "0.5",
                     "--vsb", "0.2", "--folder", str(SLICE)]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "id_w"
    assert float(value) == pytest.approx(lookup.look_up("nfet_01v8", "tt", "id_w", gm_id=10, folder=SLICE, **POINT))


def test_command_line_reports_a_range_error(capsys):
    assert cli.main(["look-up", "nfet_01v8", "tt", "id_w", "--gm-id", "10", "--l", "9", "--vds", "0.5",
                     "--folder", str(SLICE)]) == 1
    assert "error: nfet_01v8 at tt: l = 9 um is outside the table" in capsys.readouterr().err


# NARROW WIDTHS

@pytest.fixture(scope="module", params=[0.42, 1.0, 1.5], ids=["w0.42", "w1", "w1.5"])
def compared_narrow(request, tmp_path_factory):
    run = tmp_path_factory.mktemp(f"narrow_{request.param:g}")
    return crosscheck.compare(built_folder(), run, corner="tt", gm_id=12, l=2.0, vds=0.6, vsb=0.35,
                              width=request.param)


@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("figure, tolerance", [("id", 0.03), ("gm", 0.03), ("gm_id", 0.03), ("vdsat", 0.03)])
def test_narrow_width_against_direct_run(compared_narrow, device, figure, tolerance):
    table, direct = compared_narrow[device][figure]
    assert table == pytest.approx(direct, rel=tolerance)


def test_narrow_width_moves_the_gate_voltage():
    # the reason for the narrow sweeps: at W 0.42 um the table width would place VGS tens of mV off
    wide = lookup.at_current("pfet_01v8_lvt", "tt", id_w=0.875e-6 / 0.42, l=2.0, vds=0.6, folder=built_folder())
    narrow = lookup.at_current("pfet_01v8_lvt", "tt", id_w=0.875e-6 / 0.42, l=2.0, vds=0.6, w=0.42,
                               folder=built_folder())
    assert abs(wide["vgs"] - narrow["vgs"]) > 0.02


def test_width_below_the_narrowest_is_refused():
    with pytest.raises(lookup.LookUpError, match="below the narrowest table width"):
        lookup.at_current("nfet_01v8", "tt", id_w=1e-6, l=1.0, vds=0.6, w=0.3, folder=built_folder())
