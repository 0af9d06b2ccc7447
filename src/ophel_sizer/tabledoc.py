"""doc/tables.md and its plots, generated from the built tables."""

import json
import math
from pathlib import Path

import jinja2
import numpy as np
from matplotlib.figure import Figure

from ophel_sizer import crosscheck, lookup, tables

PLOT_LENGTHS = (0.5, 1.0, 4.0)
PLOT_VDS = 0.6
PLOT_VSB = 0.0
REFERENCE = {"gm_id": 10.0, "l": 1.0, "vds": 0.6, "vsb": 0.0}
CHECK = {"gm_id": 10.0, "l": 1.0, "vds": 0.5, "vsb": 0.2}
WIDTHS = (0.42, 1.0, 2.0, 5.0)
STYLES = {"tt": "-", "ss": "--", "ff": ":"}
TEMPLATE = Path(__file__).parent / "templates" / "tables.md.j2"


class DocError(tables.TableError):
    pass


def read_json(path, hint):
    path = Path(path)
    if not path.is_file():
        raise DocError(f"{path} is missing: {hint}")
    return json.loads(path.read_text())


def index(axis, value):
    hits = np.flatnonzero(np.isclose(axis, value))
    if not len(hits):
        raise DocError(f"{value:g} is not a grid value ({', '.join(f'{v:g}' for v in axis)})")
    return int(hits[0])


def values(axis):
    return ", ".join(f"{v:g}" for v in axis)


def plot(device, loaded, path, run):
    figure = Figure(figsize=(10, 3.2), dpi=72)
    axes = figure.subplots(1, 3)
    colours = dict(zip(PLOT_LENGTHS, ("tab:blue", "tab:orange", "tab:green")))
    for name, table in loaded.items():
        j, m = index(table.vsb, PLOT_VSB), index(table.vds, PLOT_VDS)
        for l in PLOT_LENGTHS:
            i = index(table.lengths[device], l)
            v = {q: table.values[device][q][i, j, m] for q in ("id", "gm", "gds", "cgg")}
            with np.errstate(divide="ignore", invalid="ignore"):
                gm_id = v["gm"] / v["id"]
            density = v["id"] / table.meta["width_um"]
            keep = (table.vgs >= table.vgs[np.argmax(gm_id)]) & (gm_id >= 3) & (density >= 1e-9)
            x = gm_id[keep]
            series = (v["id"][keep] / table.meta["width_um"] * 1e6, v["gm"][keep] / v["gds"][keep],
                      v["gm"][keep] / (2 * math.pi * v["cgg"][keep]) / 1e9)
            for axis, y in zip(axes, series):
                axis.plot(x, y, STYLES.get(name, "-"), color=colours[l],
                          label=f"L {l:g} um, {name}" if axis is axes[0] else None)
    for axis, label in zip(axes, ("ID/W (uA/um)", "gm/gds", "ft (GHz)")):
        axis.set_xlabel("gm/ID (1/V)")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[0].set_yscale("log")
    axes[2].set_yscale("log")
    axes[0].legend(fontsize=6, ncol=1)
    figure.suptitle(f"{device}, VDS {PLOT_VDS:g} V, VSB {PLOT_VSB:g} V ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def reference_rows(loaded, folder):
    rows = []
    for device in tables.DEVICES:
        for name in loaded:
            q = {key: lookup.look_up(device, name, key, folder=folder, **REFERENCE)
                 for key in ("vgs", "id_w", "gm_gds", "ft", "vdsat", "gamma", "sth_w", "sfl10k_w", "sfl100k_w")}
            slope = math.log10(q["sfl10k_w"] / q["sfl100k_w"])
            corner_hz = 1e4 * (q["sfl10k_w"] / q["sth_w"]) ** (1 / slope)
            rows.append({"device": device, "corner": name, "vgs": q["vgs"], "id_w": q["id_w"] * 1e6,
                         "gm_gds": q["gm_gds"], "ft": q["ft"] / 1e9, "vdsat": q["vdsat"] * 1e3,
                         "gamma": q["gamma"], "corner_khz": corner_hz / 1e3})
    return rows


def check_rows(folder, run_folder):
    result = crosscheck.compare(folder, run_folder, corner="tt", **CHECK)
    rows = []
    for device, figures in result.items():
        for figure in ("id", "gm", "vdsat", "cgg", "ft", "n10k", "n100k", "n1g"):
            table, direct = figures[figure]
            rows.append({"device": device, "figure": figure, "table": table, "direct": direct,
                         "error": 100 * (table - direct) / direct})
    return rows, result


def write(folder, doc):
    folder, doc = Path(folder), Path(doc)
    record = read_json(folder / "build.json", "run make tables")
    loaded = {name: lookup.table(name, folder) for name in record["corners"]}
    commits = {table.meta["commit"] for table in loaded.values()}
    if len(commits) != 1 or record["commit"] not in commits:
        raise DocError(f"the tables ({', '.join(sorted(commits))}) and the build record ({record['commit']}) "
                       "come from different commits; run scripts/time_tables.sh")
    commit = commits.pop()
    if commit.endswith("+changes"):
        raise DocError("the tables were built from a tree with uncommitted changes; commit, then run "
                       "scripts/time_tables.sh")
    if tables.commit() != commit:
        raise DocError(f"the tree is at {tables.commit()} and the tables at {commit}; the note's direct runs "
                       "must run on the tree that built the tables")
    run = f"make tables at {commit}"
    images = doc / "tables"
    checked, result = check_rows(folder, folder / "run_check")
    width_rows = crosscheck.width_study(folder, folder / "run_widths", WIDTHS, **REFERENCE)
    images.mkdir(parents=True, exist_ok=True)
    written = []
    for device in tables.DEVICES:
        path = images / f"{device}.png"
        plot(device, loaded, path, run)
        written.append(path)
    model, measured = result["nfet_01v8"]["cgg_model"]
    overlap = 100 * (measured - model) / measured
    first = next(iter(loaded.values()))
    grid = {"l": {device: values(first.lengths[device]) for device in tables.DEVICES},
            "vgs": f"{first.vgs[0]:g} to {first.vgs[-1]:g} in steps of {first.vgs[1] - first.vgs[0]:.3g}",
            "vds": values(first.vds), "vsb": values(first.vsb)}
    text = jinja2.Template(TEMPLATE.read_text(), keep_trailing_newline=True, trim_blocks=True,
                           lstrip_blocks=True).render(
        commit=commit, meta=first.meta, tables=loaded, grid=grid, record=record,
        reference=REFERENCE, reference_rows=reference_rows(loaded, folder), check=CHECK,
        check_rows=checked, overlap=overlap, widths=WIDTHS,
        width_rows=width_rows, devices=tables.DEVICES, narrow=[f"{w:g}" for w in tables.Grid().narrow],
        plot_lengths=PLOT_LENGTHS, plot_vds=PLOT_VDS, plot_vsb=PLOT_VSB,
        size_mb=sum(table.path.stat().st_size for table in loaded.values()) / 1e6)
    path = doc / "tables.md"
    path.write_text(text)
    written.append(path)
    return written
