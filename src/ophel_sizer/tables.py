"""gm/ID, intrinsic-gain, ft and noise tables of the kit's 1.8 V devices, one ngspice process a corner."""

import json
import math
import os
import subprocess
import time
import tomllib
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from ophel_sizer import cellnet, spice

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "biquad.limits.toml"
FOLDER = ROOT / "build" / "tables"
FORMAT = 2

DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
QUANTITIES = ("id", "gm", "gds", "vdsat", "vth", "cgg", "sth", "sfl10k", "sfl100k")
DC_QUANTITIES = ("id", "gm", "gds", "vdsat", "vth")
LOGARITHMIC = ("id", "gm", "gds", "cgg", "sth", "sfl10k", "sfl100k")


class TableError(ValueError):
    pass


# CORNERS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    rescap: str = "tt"  # section of the combined library that holds this corner's resistors and capacitors
    vdd: float = 1.8


# resistor and capacitor settings of a corner: section of the combined library
RESCAP = {(None, None): "tt", ("high", "high"): "hh", ("low", "low"): "ll", ("high", "low"): "hl", ("low", "high"): "lh"}


def corners(limits=LIMITS):
    """The corners of the locked limits, by name."""
    limits = Path(limits)
    try:
        stamp = limits.stat().st_mtime_ns
    except OSError as error:
        raise TableError(f"{limits}: cannot read ({error.strerror})") from None
    return dict(_corners(str(limits), stamp))


@lru_cache(maxsize=16)
def _corners(path, stamp):
    limits = Path(path)
    try:
        data = tomllib.loads(limits.read_text())
    except OSError as error:
        raise TableError(f"{limits}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{limits}: not TOML ({error})") from None
    found = {}
    for entry in data.get("corner", []):
        try:
            settings = (entry.get("res"), entry.get("cap"))
            if settings not in RESCAP:
                raise TableError(f"{limits}: corner {entry['name']}: res = {settings[0]!r} and cap = {settings[1]!r} "
                                 f"are not a resistor and capacitor corner of the kit")
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["temp"]), RESCAP[settings],
                                          float(entry.get("vdd", 1.8)))
        except KeyError as error:
            raise TableError(f"{limits}: a corner has no {error.args[0]}") from None
    if not found:
        raise TableError(f"{limits}: no corners")
    return found


# The tail headroom of the pairs binds at slow devices and -40 C, which no locked corner has.
CROSSINGS = {"ss_cold": Corner("ss_cold", "ss", -40.0, "hh", 1.62)}


def corner(name, limits=LIMITS):
    known = corners(limits) | CROSSINGS
    if name not in known:
        raise TableError(f"corner {name!r} is not one of {', '.join(known)} ({Path(limits).name} and the crossings)")
    return known[name]


def table_corners(limits=LIMITS):
    """The corners that the tables are built for: those of the locked limits, then the crossings."""
    return list(corners(limits)) + list(CROSSINGS)


# GRID

def steps(start, stop, step):
    count = int(round((stop - start) / step))
    return tuple(round(start + i * step, 6) for i in range(count + 1))


@dataclass(frozen=True)
class Grid:
    devices: tuple = DEVICES
    lengths: tuple = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0)
    vgs: tuple = steps(0.0, 1.8, 0.025)
    vds: tuple = (0.05, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.2, 1.5, 1.8)
    vsb: tuple = (0.0, 0.15, 0.35, 0.6, 0.9)
    width: float = 5.0  # um, nf = 1
    narrow: tuple = (0.42, 1.0, 2.0)  # um, DC quantities only
    ac_hz: float = 1e6
    noise_hz: tuple = (1e4, 1e5)

    def device_lengths(self, device):
        least = cellnet.MODELS["sky130_fd_pr__" + device][2]
        return tuple(l for l in self.lengths if l >= least - 1e-9)

    def instances(self):
        """(device, length) of every instance, in deck order."""
        return [(device, l) for device in self.devices for l in self.device_lengths(device)]

    def narrow_instances(self):
        """(device, length, width) of every instance of the narrow-width deck, in deck order."""
        return [(device, l, w) for device, l in self.instances() for w in self.narrow]


def is_pmos(device):
    return device.startswith("pfet")


def param(k, device, name):
    return f"@m.x{k}.msky130_fd_pr__{device}[{name}]"


def noise_vector(k, device, part):
    return f"onoise.m.x{k}.msky130_fd_pr__{device}.{part}"


def columns(grid):
    instances = grid.instances()
    dc = [param(k, device, q) for k, (device, _) in enumerate(instances) for q in DC_QUANTITIES]
    noise = [noise_vector(k, device, part) for k, (device, _) in enumerate(instances) for part in ("id", "1overf")]
    # Branch names are read far faster than i() expressions when written.
    ac = [f"vg{k}#branch" for k in range(len(instances))]
    return dc, noise, ac


def words(values):
    return " ".join(f"{v:g}" for v in values)


def bias_lines(gate_ac=""):
    """The shared bias sources: VGS, VDS and VSB, mirrored for the PMOS devices."""
    return ["* BIAS",
            f"vgs gn 0 0 {gate_ac}".rstrip(),
            "egp gp 0 gn 0 -1",
            "vds dn 0 0",
            "edp dp 0 dn 0 -1",
            "vsb sb 0 0",
            "ebn bn 0 sb 0 -1",
            "ebp bp 0 sb 0 1"]


def dc_grid_lines(grid, columns, filename, progress=False):
    """The control lines of the DC sweeps of VGS at every VSB and VDS, written to one file."""
    start, stop = grid.vgs[0], grid.vgs[-1]
    step = (stop - start) / (len(grid.vgs) - 1)
    return ["save " + " ".join(columns),
            f"foreach sbias {words(grid.vsb)}",
            "  alter vsb dc = $sbias",
            f"  foreach dbias {words(grid.vds)}",
            "    alter vds dc = $dbias",
            f"    dc vgs {start:g} {stop:g} {step:g}",
            f"    wrdata {filename} " + " ".join(columns),
            "    destroy all",
            "  end",
            *(["  echo progress: dc at vsb $sbias"] if progress else []),
            "end"]


def deck(grid, corner_, kit):
    """One deck for one corner: a DC grid, then noise and gate capacitance at every grid point."""
    instances = grid.instances()
    dc, noise, ac = columns(grid)
    lines = [f"* gm/ID tables, {corner_.name}",
             kit.lib_line(corner_.process),
             f".temp {corner_.temp:g}",
             "",
             *bias_lines("ac 1"),
             "",
             "* DEVICES",
             "* Every drain is held by its own source and sensed into one series chain of 1 ohm",
             "* transresistors, so each device's drain noise reaches the output unscaled."]
    for k, (device, l) in enumerate(instances):
        side = "p" if is_pmos(device) else "n"
        lines += [f"ed{k} a{k} 0 d{side} 0 1",
                  f"vd{k} a{k} d{k} 0",
                  f"vg{k} g{side} g{k} 0",
                  f"x{k} d{k} g{k} 0 b{side} sky130_fd_pr__{device} W={grid.width:g} L={l:g} nf=1",
                  f"h{k} o{k} {f'o{k - 1}' if k else '0'} vd{k} 1"]
    out = f"o{len(instances) - 1}"
    f_low, f_high = grid.noise_hz
    lines += ["",
              ".control",
              "set num_threads=1",
              "set wr_vecnames",
              "set wr_singlescale",
              "set appendwrite",
              "",
              "* DC GRID",
              *dc_grid_lines(grid, dc, "dc.txt", progress=True),
              "",
              "* NOISE AND GATE CAPACITANCE",
              "* The save list is cleared first, because it would also hold back the noise vectors.",
              "delete all",
              f"foreach sbias {words(grid.vsb)}",
              "  alter vsb dc = $sbias",
              f"  foreach dbias {words(grid.vds)}",
              "    alter vds dc = $dbias",
              f"    foreach gbias {words(grid.vgs)}",
              "      alter vgs dc = $gbias",
              f"      noise v({out}) vgs lin 2 {f_low:g} {f_high:g} 1",
              "      setplot noise1",
              "      wrdata noise.txt " + " ".join(noise),
              "      destroy all",
              f"      ac lin 1 {grid.ac_hz:g} {grid.ac_hz:g}",
              "      wrdata ac.txt " + " ".join(ac),
              "      destroy all",
              "    end",
              "  end",
              "  echo progress: noise at vsb $sbias",
              "end",
              f"echo {spice.DONE}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# NARROW WIDTHS
# The full grid is drawn at one width. A narrow device shifts its threshold and mobility, by
# some tens of mV of VGS at W = 0.42 um, so the DC quantities are swept again at the widths of
# Grid.narrow. That deck has no noise or AC grid, whose run time grows with every instance.

def narrow_deck(grid, corner_, kit):
    instances = grid.narrow_instances()
    dc = [param(k, device, q) for k, (device, _, _) in enumerate(instances) for q in DC_QUANTITIES]
    lines = [f"* gm/ID tables at narrow widths, {corner_.name}",
             kit.lib_line(corner_.process),
             f".temp {corner_.temp:g}",
             "",
             *bias_lines(),
             "",
             "* DEVICES"]
    for k, (device, l, w) in enumerate(instances):
        side = "p" if is_pmos(device) else "n"
        lines.append(f"x{k} d{side} g{side} 0 b{side} sky130_fd_pr__{device} W={w:g} L={l:g} nf=1")
    lines += ["",
              ".control",
              "set num_threads=1",
              "set wr_vecnames",
              "set wr_singlescale",
              "set appendwrite",
              *dc_grid_lines(grid, dc, "narrow.txt"),
              f"echo {spice.DONE}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_sweeps(path, columns, grid, count):
    """The DC sweeps of one file as an array of shape (VSB, VDS, VGS, instance, quantity)."""
    n_vsb, n_vds, n_vgs = len(grid.vsb), len(grid.vds), len(grid.vgs)
    data = spice.read_wrdata(path, ["v-sweep"] + columns, n_vgs)
    if data.shape[0] != n_vsb * n_vds:
        raise TableError(f"{path}: {data.shape[0]} sweeps, not {n_vsb * n_vds}")
    if not np.allclose(data[:, :, 0], np.array(grid.vgs)[None, :], atol=1e-9):
        raise TableError(f"{path}: the sweep does not follow the VGS grid")
    return data[:, :, 1:].reshape(n_vsb, n_vds, n_vgs, count, len(DC_QUANTITIES))


def assemble_narrow(grid, folder):
    """Arrays of shape (L, W, VSB, VDS, VGS) of the DC quantities at the narrow widths."""
    instances = grid.narrow_instances()
    dc = [param(k, device, q) for k, (device, _, _) in enumerate(instances) for q in DC_QUANTITIES]
    data = read_sweeps(folder / "narrow.txt", dc, grid, len(instances))
    found = {}
    for k, (device, l, w) in enumerate(instances):
        row = found.setdefault(device, {q: {} for q in DC_QUANTITIES})
        for i, q in enumerate(DC_QUANTITIES):
            row[q].setdefault(l, []).append(np.abs(data[..., k, i]))
    return {device: {q: np.array([np.array(per_l[l]) for l in sorted(per_l)]) for q, per_l in row.items()}
            for device, row in found.items()}


# PARSE

def assemble(grid, folder):
    """Arrays of shape (L, VSB, VDS, VGS) for every device and quantity, from one run's files."""
    instances = grid.instances()
    dc, noise, ac = columns(grid)
    n_vsb, n_vds, n_vgs = len(grid.vsb), len(grid.vds), len(grid.vgs)
    dc_data = read_sweeps(folder / "dc.txt", dc, grid, len(instances))

    noise_data = spice.read_wrdata(folder / "noise.txt", ["frequency"] + noise, 2)
    ac_header = ["frequency"] + [name for name in ac for _ in (0, 1)]
    ac_data = spice.read_wrdata(folder / "ac.txt", ac_header, 1)
    for name, data in (("noise.txt", noise_data), ("ac.txt", ac_data)):
        if data.shape[0] != n_vsb * n_vds * n_vgs:
            raise TableError(f"{folder / name}: {data.shape[0]} analyses, not {n_vsb * n_vds * n_vgs}")
    if not (np.allclose(noise_data[:, 0, 0], grid.noise_hz[0]) and np.allclose(noise_data[:, 1, 0], grid.noise_hz[1])):
        raise TableError(f"{folder / 'noise.txt'}: the frequencies are not {grid.noise_hz}")
    if not np.allclose(ac_data[:, 0, 0], grid.ac_hz):
        raise TableError(f"{folder / 'ac.txt'}: the frequency is not {grid.ac_hz:g} Hz")
    noise_data = noise_data[:, :, 1:].reshape(n_vsb, n_vds, n_vgs, 2, len(instances), 2)
    gate_current = ac_data[:, 0, 2::2].reshape(n_vsb, n_vds, n_vgs, len(instances))

    tables = {}
    for k, (device, l) in enumerate(instances):
        values = {q: np.abs(dc_data[..., k, i]) for i, q in enumerate(DC_QUANTITIES)}
        values["cgg"] = np.abs(gate_current[..., k]) / (2 * math.pi * grid.ac_hz)
        values["sth"] = noise_data[..., 1, k, 0] ** 2
        values["sfl10k"] = noise_data[..., 0, k, 1] ** 2
        values["sfl100k"] = noise_data[..., 1, k, 1] ** 2
        row = tables.setdefault(device, {q: [] for q in QUANTITIES})
        for q in QUANTITIES:
            row[q].append(values[q])
    return {device: {q: np.array(v) for q, v in row.items()} for device, row in tables.items()}


# PASSIVES
# Resistors and MIM capacitors are measured at two sizes each in the corner's resistor and
# capacitor section, so that the end resistance and the edge growth of the MIM come out too.

RESISTORS = ("res_xhigh_po_0p35", "res_high_po_0p35")
RESISTOR_LENGTHS = (5.0, 20.0)  # um
MIM_SIDES = (10.0, 40.0)  # um, square plates
PASSIVE_VOLTS = 0.5


def passives_deck(corner_, kit):
    lines = [f"* resistors and MIM capacitors, {corner_.name}",
             kit.lib_line(corner_.rescap),
             f".temp {corner_.temp:g}",
             f"vr r 0 {PASSIVE_VOLTS:g}",
             "vc c 0 0 ac 1"]
    names = []
    for model in RESISTORS:
        for k, l in enumerate(RESISTOR_LENGTHS):
            lines += [f"v{model}_{k} r r{model}_{k} 0",
                      f"x{model}_{k} r{model}_{k} 0 0 sky130_fd_pr__{model} l={l:g} mult=1"]
    for k, side in enumerate(MIM_SIDES):
        lines += [f"vmim_{k} c cm{k} 0", f"xmim_{k} cm{k} 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g} mult=1"]
    lines += [".control", "set num_threads=1", "op"]
    for model in RESISTORS:
        for k in range(len(RESISTOR_LENGTHS)):
            lines.append(f"let r_{model}_{k} = {PASSIVE_VOLTS:g} / i(v{model}_{k})")
            lines.append(f"print r_{model}_{k}")
            names.append(f"r_{model}_{k}")
    lines.append("ac lin 1 1e6 1e6")
    for k in range(len(MIM_SIDES)):
        lines.append(f"let c_mim_{k} = imag(i(vmim_{k})) / (2 * pi * 1e6)")
        lines.append(f"print c_mim_{k}")
        names.append(f"c_mim_{k}")
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def fit_passives(values):
    """Ohms per um of length and end resistance of each resistor, and the MIM's area capacitance and edge growth."""
    found = {}
    (l_short, l_long) = RESISTOR_LENGTHS
    for model in RESISTORS:
        short, long_ = abs(values[f"r_{model}_0"]), abs(values[f"r_{model}_1"])
        per_um = (long_ - short) / (l_long - l_short)
        if not per_um > 0:
            raise TableError(f"{model}: the longer resistor is not the larger ({short:g} and {long_:g} ohm)")
        found[model] = {"ohm_per_um": per_um, "end_ohm": short - per_um * l_short}
    (a_side, b_side) = MIM_SIDES
    root_a, root_b = math.sqrt(abs(values["c_mim_0"])), math.sqrt(abs(values["c_mim_1"]))
    slope = (root_b - root_a) / (b_side - a_side)
    if not slope > 0:
        raise TableError(f"cap_mim_m3_1: the larger plate is not the larger capacitor")
    found["cap_mim_m3_1"] = {"f_per_um2": slope ** 2, "edge_um": root_a / slope - a_side}
    return found


def measure_passives(corner_, folder, kit):
    deck, names = passives_deck(corner_, kit)
    result = spice.run(deck, folder, name="passives", values=names, kit=kit)
    return fit_passives(result.values)


# BUILD

def meta_for(grid, corner_, kit, seconds, stamp):
    return {"format": FORMAT, "kit": kit.name, "corner": corner_.name, "process": corner_.process,
            "temp_c": corner_.temp, "width_um": grid.width, "ac_hz": grid.ac_hz, "noise_hz": list(grid.noise_hz),
            "seconds": round(seconds, 1), "commit": stamp,
            "generator": "ophel-sizer tables (src/ophel_sizer/tables.py)"}


BUILT_FROM = ("src", "signoff", "Makefile", "pyproject.toml")
DESIGN = BUILT_FROM + ("specs", "benches", "models", "layout")


def commit(paths=BUILT_FROM):
    """The short commit, marked +changes when any of the paths holds an uncommitted change."""
    try:
        run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        return "unknown"
    if run.returncode != 0:
        return "unknown"
    # Only changes to what the tables are built from mark the stamp, new files under src among them.
    status = subprocess.run(["git", "status", "--porcelain", "--", *paths],
                            cwd=ROOT, capture_output=True, text=True)
    if status.returncode != 0:
        return "unknown"
    return run.stdout.strip() + ("+changes" if status.stdout.strip() else "")


def write(path, grid, tables, meta, narrow):
    arrays = {"vgs": np.array(grid.vgs), "vds": np.array(grid.vds), "vsb": np.array(grid.vsb),
              "meta": np.array(json.dumps(meta, sort_keys=True))}
    for device, values in tables.items():
        arrays[f"{device}/l"] = np.array(grid.device_lengths(device))
        for q, array in values.items():
            arrays[f"{device}/{q}"] = array
        arrays[f"{device}/narrow_w"] = np.array(grid.narrow, dtype=float)
        for q, array in narrow[device].items():
            arrays[f"{device}/narrow_{q}"] = array
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial.npz")
    np.savez_compressed(partial, **arrays)
    partial.replace(path)


def build(name, folder=FOLDER, grid=Grid(), limits=LIMITS, kit=None, log=print):
    """Build one corner's table in its own run folder and write folder/NAME.npz."""
    corner_ = corner(name, limits)
    kit = kit or spice.find_kit()
    folder = Path(folder)
    run_folder = folder / f"run_{name}"
    stamp = commit()
    begin = time.monotonic()
    log(f"tables {name}: started, {len(grid.instances())} devices, "
        f"{len(grid.vsb) * len(grid.vds) * len(grid.vgs)} bias points each")
    spice.run(deck(grid, corner_, kit), run_folder, name="tables", files=("dc.txt", "noise.txt", "ac.txt"),
              progress=lambda line: log(f"tables {name}: {line}"), kit=kit)
    tables = assemble(grid, run_folder)
    narrow_folder = folder / f"run_{name}_narrow"
    spice.run(narrow_deck(grid, corner_, kit), narrow_folder, name="narrow", files=("narrow.txt",), kit=kit)
    narrow = assemble_narrow(grid, narrow_folder)
    passives = measure_passives(corner_, folder / f"run_{name}_passives", kit)
    seconds = time.monotonic() - begin
    path = folder / f"{name}.npz"
    meta = meta_for(grid, corner_, kit, seconds, stamp)
    meta["passives"] = passives
    meta["rescap"] = corner_.rescap
    write(path, grid, tables, meta, narrow)
    log(f"tables {name}: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} in {seconds:.0f} s")
    return path


def build_all(names, folder=FOLDER, grid=Grid(), limits=LIMITS, kit=None, log=print):
    """The corners in parallel, one ngspice process each."""
    for name in names:
        corner(name, limits)
    kit = kit or spice.find_kit()
    stamp = commit()
    begin = time.monotonic()
    with ThreadPoolExecutor(max_workers=len(names)) as pool:
        jobs = [pool.submit(build, name, folder, grid, limits, kit, log) for name in names]
        paths = [job.result() for job in jobs]
    seconds = time.monotonic() - begin
    record = {"corners": list(names), "seconds": round(seconds, 1), "cores": len(os.sched_getaffinity(0)),
              "host_cores": os.cpu_count(), "commit": stamp, "date": time.strftime("%Y-%m-%d", time.gmtime())}
    (Path(folder) / "build.json").write_text(json.dumps(record, indent=1) + "\n")
    log(f"tables: {len(names)} corners in {seconds:.0f} s")
    return paths


# LOAD

@dataclass
class Table:
    path: Path
    meta: dict
    vgs: np.ndarray
    vds: np.ndarray
    vsb: np.ndarray
    lengths: dict
    values: dict
    narrow: dict = field(default_factory=dict)  # device: {"w": widths, quantity: (L, W, VSB, VDS, VGS)}

    @property
    def corner(self):
        return self.meta["corner"]


def load(path):
    """A table file, checked whole: every axis, every quantity and its shape, and its meta record."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table; run make tables")
    try:
        with np.load(path, allow_pickle=False) as data:
            arrays = {key: data[key] for key in data.files}
    except (zipfile.BadZipFile, ValueError, OSError, EOFError) as error:
        raise TableError(f"{path}: not a table file ({error})") from None
    for key in ("meta", "vgs", "vds", "vsb"):
        if key not in arrays:
            raise TableError(f"{path}: no {key}")
    try:
        meta = json.loads(str(arrays["meta"]))
    except json.JSONDecodeError:
        raise TableError(f"{path}: the meta record is not JSON") from None
    for key in ("format", "kit", "corner", "temp_c", "width_um"):
        if key not in meta:
            raise TableError(f"{path}: the meta record has no {key}")
    if meta["format"] != FORMAT:
        raise TableError(f"{path}: format {meta['format']}, this tool reads format {FORMAT}; run make tables")
    axes = {key: np.asarray(arrays[key], dtype=float) for key in ("vgs", "vds", "vsb")}
    for key, axis in axes.items():
        if axis.ndim != 1 or len(axis) < 2 or not np.all(np.diff(axis) > 0):
            raise TableError(f"{path}: axis {key} is not a rising list of two values or more")
    devices = sorted({key.split("/")[0] for key in arrays if "/" in key})
    if not devices:
        raise TableError(f"{path}: no devices")
    lengths, values, narrow = {}, {}, {}
    for device in devices:
        if f"{device}/l" not in arrays:
            raise TableError(f"{path}: {device} has no lengths")
        l = np.asarray(arrays[f"{device}/l"], dtype=float)
        if l.ndim != 1 or not np.all(np.diff(l) > 0):
            raise TableError(f"{path}: {device}/l is not a rising list")
        shape = (len(l), len(axes["vsb"]), len(axes["vds"]), len(axes["vgs"]))
        values[device] = {}
        for q in QUANTITIES:
            key = f"{device}/{q}"
            if key not in arrays:
                raise TableError(f"{path}: {device} has no {q}")
            array = np.asarray(arrays[key], dtype=float)
            if array.shape != shape:
                raise TableError(f"{path}: {key} has shape {array.shape}, not {shape}")
            if not np.all(np.isfinite(array)) or np.any(array < 0):
                raise TableError(f"{path}: {key} holds a value that is negative or not a number")
            if q in LOGARITHMIC and np.any(array == 0):
                raise TableError(f"{path}: {key} holds a zero, which its logarithmic interpolation cannot take")
            values[device][q] = array
        lengths[device] = l
        if f"{device}/narrow_w" not in arrays:
            raise TableError(f"{path}: {device} has no narrow widths")
        widths = np.asarray(arrays[f"{device}/narrow_w"], dtype=float)
        if widths.ndim != 1 or not np.all(np.diff(widths) > 0) or not widths[-1] < meta["width_um"]:
            raise TableError(f"{path}: {device}/narrow_w is not a rising list below the table width")
        narrow[device] = {"w": widths}
        for q in DC_QUANTITIES:
            key = f"{device}/narrow_{q}"
            if key not in arrays:
                raise TableError(f"{path}: {device} has no narrow {q}")
            array = np.asarray(arrays[key], dtype=float)
            if array.shape != (shape[0], len(widths)) + shape[1:]:
                raise TableError(f"{path}: {key} has shape {array.shape}, not {(shape[0], len(widths)) + shape[1:]}")
            if not np.all(np.isfinite(array)) or np.any(array < 0) or (q in LOGARITHMIC and np.any(array == 0)):
                raise TableError(f"{path}: {key} holds a value that is negative, zero or not a number")
            narrow[device][q] = array
    return Table(path, meta, axes["vgs"], axes["vds"], axes["vsb"], lengths, values, narrow)


# SLICE

def cut(table, path, devices, lengths, vds, vsb):
    """A small slice of a built table for the unit tests, in the same format and with the same numbers."""
    arrays = {"vgs": table.vgs, "vds": np.array(vds), "vsb": np.array(vsb)}
    meta = dict(table.meta, slice_of=str(table.path.relative_to(ROOT) if table.path.is_relative_to(ROOT)
                                        else table.path),
                generator="ophel-sizer tables-slice (src/ophel_sizer/tables.py)")
    arrays["meta"] = np.array(json.dumps(meta, sort_keys=True))
    pick_vds = [int(np.flatnonzero(np.isclose(table.vds, v))[0]) for v in vds]
    pick_vsb = [int(np.flatnonzero(np.isclose(table.vsb, v))[0]) for v in vsb]
    for device in devices:
        pick_l = [int(np.flatnonzero(np.isclose(table.lengths[device], l))[0]) for l in lengths]
        arrays[f"{device}/l"] = np.array(lengths, dtype=float)
        for q in QUANTITIES:
            array = table.values[device][q][np.ix_(pick_l, pick_vsb, pick_vds, range(len(table.vgs)))]
            arrays[f"{device}/{q}"] = array
        narrow = table.narrow[device]
        arrays[f"{device}/narrow_w"] = narrow["w"]
        for q in DC_QUANTITIES:
            arrays[f"{device}/narrow_{q}"] = narrow[q][np.ix_(pick_l, range(len(narrow["w"])), pick_vsb, pick_vds,
                                                             range(len(table.vgs)))]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, **arrays)
    return path

