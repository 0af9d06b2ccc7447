import json
import math
import zipfile
from pathlib import Path

import numpy as np
import pytest

from ophel_sizer import lookup, spice, tables

ROOT = Path(__file__).resolve().parents[1]
SLICE = ROOT / "tests" / "cases" / "tables"
BUILT = ROOT / "build" / "tables"
POINT = {"l": 1.0, "vds": 0.5, "vsb": 0.2}


def built_folder():
    assert (BUILT / "tt.npz").is_file(), f"{BUILT / 'tt.npz'} is missing: run make tables first"
    return BUILT


# SECOND SIMULATION
# One operating point, one AC run for the gate capacitance and one noise run for each
# device, each with its own drain sensor, at the bias the look-up gives for gm/ID = 10.

def direct_deck(kit, points, width):
    lines = ["* direct operating points", kit.lib_line("tt"), ".temp 27"]
    for k, (device, vgs) in enumerate(points):
        sign = -1 if device.startswith("pfet") else 1
        lines += [f"vg{k} g{k} 0 {sign * vgs:.6f} ac 1",
                  f"vd{k} d{k} 0 {sign * POINT['vds']:g}",
                  f"vb{k} b{k} 0 {-sign * POINT['vsb']:g}",
                  f"xm{k} d{k} g{k} 0 b{k} sky130_fd_pr__{device} W={width:g} L={POINT['l']:g} nf=1",
                  f"h{k} o{k} 0 vd{k} 1"]
    lines += [".control", "set num_threads=1", "op"]
    for k, (device, _) in enumerate(points):
        for q in ("id", "gm", "vdsat"):
            lines.append(f"let {q}{k} = abs(@m.xm{k}.msky130_fd_pr__{device}[{q}])")
            lines.append(f"print {q}{k}")
    lines.append("ac lin 1 1e6 1e6")
    for k, _ in enumerate(points):
        lines += [f"let cgg{k} = abs(imag(i(vg{k}))) / (2 * pi * 1e6)", f"print cgg{k}"]
    for k, _ in enumerate(points):
        lines += [f"noise v(o{k}) vg{k} lin 2 1e4 1e5",
                  "setplot noise1",
                  f"let n10k{k} = onoise_spectrum[0] ^ 2", f"let n100k{k} = onoise_spectrum[1] ^ 2",
                  f"print n10k{k} n100k{k}",
                  "destroy all"]
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module", params=["slice", "built"])
def compared(request, tmp_path_factory):
    folder = SLICE if request.param == "slice" else built_folder()
    table = lookup.table("tt", folder)
    looked = {}
    for device in tables.DEVICES:
        looked[device] = {q: lookup.look_up(device, "tt", q, gm_id=10, folder=folder, **POINT)
                          for q in lookup.QUANTITIES}
    width = table.meta["width_um"]
    points = [(device, looked[device]["vgs"]) for device in tables.DEVICES]
    names = [f"{q}{k}" for k in range(len(points)) for q in ("id", "gm", "vdsat", "cgg", "n10k", "n100k")]
    result = spice.run(direct_deck(spice.find_kit(), points, width), tmp_path_factory.mktemp("direct"),
                       values=names)
    return looked, result.values, width


@pytest.mark.parametrize("k, device", list(enumerate(tables.DEVICES)))
def test_point_against_direct_run(compared, k, device):
    looked, direct, width = compared
    table = looked[device]
    assert table["id_w"] * width == pytest.approx(direct[f"id{k}"], rel=0.03)
    assert table["gm_w"] * width == pytest.approx(direct[f"gm{k}"], rel=0.03)
    assert direct[f"gm{k}"] / direct[f"id{k}"] == pytest.approx(10, rel=0.03)
    assert table["vdsat"] == pytest.approx(direct[f"vdsat{k}"], rel=0.03)
    assert table["cgg_w"] * width == pytest.approx(direct[f"cgg{k}"], rel=0.03)
    # The direct run sees the whole device noise, so the small series-resistance terms are in it too.
    thermal = table["sth_w"] * width
    assert thermal + table["sfl10k_w"] * width == pytest.approx(direct[f"n10k{k}"], rel=0.05)
    assert thermal + table["sfl100k_w"] * width == pytest.approx(direct[f"n100k{k}"], rel=0.05)


def test_ft_is_gm_over_two_pi_cgg_at_a_grid_point():
    table = tables.load(SLICE / "tt.npz")
    values = table.values["nfet_01v8"]
    i, j, m, n = 1, 0, 1, 36
    gm, cgg = values["gm"][i, j, m, n], values["cgg"][i, j, m, n]
    ft = lookup.look_up("nfet_01v8", "tt", "ft", vgs=float(table.vgs[n]), l=float(table.lengths["nfet_01v8"][i]),
                        vsb=float(table.vsb[j]), vds=float(table.vds[m]), folder=SLICE)
    assert ft == pytest.approx(gm / (2 * math.pi * cgg), rel=1e-6)
    assert 1e8 < ft < 1e11


def test_thermal_noise_is_near_the_kit_factor_in_strong_inversion():
    gamma = lookup.look_up("nfet_01v8", "tt", "gamma", gm_id=8, folder=SLICE, **POINT)
    assert 1.5 < gamma < 3.0


# MODEL LOADS

def test_one_model_load_per_corner(tmp_path):
    grid = tables.Grid(devices=("nfet_01v8",), lengths=(1.0,), vgs=(0.6, 0.8), vds=(0.3, 0.6), vsb=(0.0, 0.3))
    before = len(spice.started())
    paths = tables.build_all(["tt", "ss", "ff"], tmp_path, grid, log=lambda line: None)
    runs = spice.started()[before:]
    assert len(runs) == 3
    assert sorted(run.deck.parent.name for run in runs) == ["run_ff", "run_ss", "run_tt"]
    assert all(run.libraries == 1 for run in runs)
    for path, name in zip(paths, ["tt", "ss", "ff"]):
        table = tables.load(path)
        assert table.meta["corner"] == name
    assert tables.load(paths[1]).meta["temp_c"] == 85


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
])
def test_damaged_table_fails(tmp_path, change, message):
    path = rewrite(SLICE / "tt.npz", tmp_path / "tt.npz", change)
    with pytest.raises(tables.TableError, match=message):
        tables.load(path)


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


def test_vgs_limits():
    table = slice_table()
    lookup.look_up("nfet_01v8", "tt", "id_w", vgs=float(table.vgs[-1]), folder=SLICE, **POINT)
    with pytest.raises(lookup.LookUpError, match="vgs = 1.81 V is outside the table"):
        lookup.look_up("nfet_01v8", "tt", "id_w", vgs=1.81, folder=SLICE, **POINT)
    with pytest.raises(lookup.LookUpError, match="vgs = -0.01 V is outside the table"):
        lookup.look_up("nfet_01v8", "tt", "id_w", vgs=-0.01, folder=SLICE, **POINT)


def test_gm_id_limits():
    table = lookup.table("tt", SLICE)
    c = lookup.curves(table, "nfet_01v8", POINT["l"], POINT["vds"], POINT["vsb"])
    ratio = np.exp(c["gm"][0] - c["id"][0])
    _, branch = lookup.strong_branch(table.vgs, ratio)
    top, bottom = float(branch[0]), float(branch[-1])
    assert lookup.look_up("nfet_01v8", "tt", "gm_id", gm_id=top * 0.999, folder=SLICE, **POINT) == \
        pytest.approx(top * 0.999, rel=1e-3)
    for target in (top * 1.001, bottom * 0.999):
        with pytest.raises(lookup.LookUpError, match="gm_id = .* is outside what the device reaches"):
            lookup.look_up("nfet_01v8", "tt", "vgs", gm_id=target, folder=SLICE, **POINT)


def test_strong_branch_starts_at_the_greatest_value_in_either_order():
    vgs = [0.0, 0.1, 0.2, 0.3]
    v, g = lookup.strong_branch(vgs, [10.0, 25.0, 20.0, 15.0])
    assert list(v) == [0.1, 0.2, 0.3] and list(g) == [25.0, 20.0, 15.0]
    v, g = lookup.strong_branch(vgs, [25.0, 10.0, 20.0, 15.0])
    assert list(v) == [0.0, 0.1] and list(g) == [25.0, 10.0]


def test_a_flat_curve_has_no_branch():
    with pytest.raises(lookup.LookUpError, match="does not fall with VGS"):
        lookup.solve_vgs(np.array([0.0, 0.1, 0.2]), np.array([5.0, 5.0, 5.0]), 5.0, "flat")


def test_vgs_and_gm_id_lookups_agree():
    vgs = lookup.look_up("nfet_01v8_lvt", "tt", "vgs", gm_id=12, folder=SLICE, **POINT)
    by_vgs = lookup.look_up("nfet_01v8_lvt", "tt", "gm_id", vgs=vgs, folder=SLICE, **POINT)
    assert by_vgs == pytest.approx(12, rel=1e-3)


def test_body_bias_raises_the_gate_voltage():
    low = lookup.look_up("nfet_01v8", "tt", "vgs", gm_id=12, folder=SLICE, l=1.0, vds=0.5, vsb=0.15)
    high = lookup.look_up("nfet_01v8", "tt", "vgs", gm_id=12, folder=SLICE, l=1.0, vds=0.5, vsb=0.35)
    assert 0.01 < high - low < 0.1
