"""The tables against direct ngspice runs of single devices at the bias that the look-up gives."""

import math
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from ophel_sizer import lookup, spice, tables

FIGURES = ("id", "gm", "vdsat", "cgg_model", "cgg", "n10k", "n100k", "n1g")
THERMAL_HZ = 1e9


def direct_deck(kit, corner_, points, width, l, vds, vsb):
    """An operating point, an AC run for the gate capacitance and one noise run for each device.

    Each device has its own sources and its own drain sensor, and the noise runs read the
    total output noise, so nothing here shares the table deck's chain or its per-device split.
    """
    lines = ["* direct operating points", kit.lib_line(corner_.process), f".temp {corner_.temp:g}"]
    for k, (device, vgs) in enumerate(points):
        sign = -1 if tables.is_pmos(device) else 1
        lines += [f"vg{k} g{k} 0 {sign * vgs:.6f} ac 1",
                  f"vd{k} d{k} 0 {sign * vds:g}",
                  f"vb{k} b{k} 0 {-sign * vsb:g}",
                  f"xm{k} d{k} g{k} 0 b{k} sky130_fd_pr__{device} W={width:g} L={l:g} nf=1",
                  f"h{k} o{k} 0 vd{k} 1"]
    lines += [".control", "set num_threads=1", "op"]
    for k, (device, _) in enumerate(points):
        for q in ("id", "gm", "vdsat"):
            lines += [f"let {q}{k} = abs(@m.xm{k}.msky130_fd_pr__{device}[{q}])", f"print {q}{k}"]
        lines += [f"let cgg_model{k} = @m.xm{k}.msky130_fd_pr__{device}[cgg]", f"print cgg_model{k}"]
    lines.append("ac lin 1 1e6 1e6")
    for k, _ in enumerate(points):
        lines += [f"let cgg{k} = abs(imag(i(vg{k}))) / (2 * pi * 1e6)", f"print cgg{k}"]
    for k, _ in enumerate(points):
        lines += [f"noise v(o{k}) vg{k} lin 2 1e4 1e5",
                  "setplot noise1",
                  f"let n10k{k} = onoise_spectrum[0] ^ 2",
                  f"let n100k{k} = onoise_spectrum[1] ^ 2",
                  f"print n10k{k} n100k{k}",
                  "destroy all",
                  f"noise v(o{k}) vg{k} lin 2 {THERMAL_HZ:g} {2 * THERMAL_HZ:g}",
                  "setplot noise1",
                  f"let n1g{k} = onoise_spectrum[0] ^ 2",
                  f"print n1g{k}",
                  "destroy all"]
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def compare(folder, run_folder, corner="tt", gm_id=10.0, l=1.0, vds=0.5, vsb=0.2, devices=tables.DEVICES, width=None):
    """{device: {figure: (from the table, from the direct run)}} at one gm/ID, L, VDS and VSB.

    Noise is compared as the total drain noise at 10 kHz and 100 kHz (thermal plus flicker),
    because the direct run sees the device whole. At 100 kHz the thermal noise of a short
    NMOS is only a few percent of the total, so the thermal density is checked again at 1 GHz,
    with the flicker noise carried on from the table's slope between 10 kHz and 100 kHz.
    """
    table = lookup.table(corner, folder)
    narrow = width is not None and width < table.meta["width_um"]
    width = width if narrow else table.meta["width_um"]
    looked = {device: {q: lookup.look_up(device, corner, q, gm_id=gm_id, l=l, vds=vds, vsb=vsb,
                                         w=width if narrow else None, folder=folder)
                       for q in lookup.QUANTITIES}
              for device in devices}
    points = [(device, looked[device]["vgs"]) for device in devices]
    names = [f"{figure}{k}" for k in range(len(points)) for figure in FIGURES]
    deck = direct_deck(spice.find_kit(), tables.corner(corner), points, width, l, vds, vsb)
    direct = spice.run(deck, Path(run_folder), name="direct", values=names).values
    result = {}
    for k, device in enumerate(devices):
        t = looked[device]
        thermal = t["sth_w"] * width
        slope = math.log10(t["sfl10k_w"] / t["sfl100k_w"])
        flicker_high = t["sfl100k_w"] * width * (1e5 / THERMAL_HZ) ** slope
        result[device] = {
            "id": (t["id_w"] * width, direct[f"id{k}"]),
            "gm": (t["gm_w"] * width, direct[f"gm{k}"]),
            "gm_id": (t["gm_id"], direct[f"gm{k}"] / direct[f"id{k}"]),
            "vdsat": (t["vdsat"], direct[f"vdsat{k}"]),
            "cgg": (t["cgg_w"] * width, direct[f"cgg{k}"]),
            "cgg_model": (direct[f"cgg_model{k}"], direct[f"cgg{k}"]),
            "ft": (t["ft"], direct[f"gm{k}"] / (2 * math.pi * direct[f"cgg{k}"])),
            "n10k": (thermal + t["sfl10k_w"] * width, direct[f"n10k{k}"]),
            "n100k": (thermal + t["sfl100k_w"] * width, direct[f"n100k{k}"]),
            "n1g": (thermal + flicker_high, direct[f"n1g{k}"]),
        }
    return result


def width_deck(kit, corner_, devices, widths, vgs, l, vds, vsb):
    """A DC sweep of VGS for each device at each width, with the table deck's bias sources."""
    lines = ["* width study", kit.lib_line(corner_.process), f".temp {corner_.temp:g}",
             "vgs gn 0 0", "egp gp 0 gn 0 -1",
             f"vdn dn 0 {vds:g}", f"vdp dp 0 {-vds:g}", f"vbn bn 0 {-vsb:g}", f"vbp bp 0 {vsb:g}"]
    columns = []
    for k, device in enumerate(devices):
        side = "p" if tables.is_pmos(device) else "n"
        for n, width in enumerate(widths):
            lines.append(f"xm{k}_{n} d{side} g{side} 0 b{side} sky130_fd_pr__{device} W={width:g} L={l:g} nf=1")
            columns += [tables.param(f"m{k}_{n}", device, q) for q in ("id", "gm")]
    step = (vgs[-1] - vgs[0]) / (len(vgs) - 1)
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              "save " + " ".join(columns),
              f"dc vgs {vgs[0]:g} {vgs[-1]:g} {step:g}",
              "wrdata widths.txt " + " ".join(columns),
              f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n", columns


def width_study(folder, run_folder, widths, corner="tt", gm_id=10.0, l=1.0, vds=0.6, vsb=0.0,
                devices=tables.DEVICES):
    """{device: [(width, ID/W over the table's, VGS less the table's)]}, all at one gm/ID."""
    table = lookup.table(corner, folder)
    deck, columns = width_deck(spice.find_kit(), tables.corner(corner), devices, widths, table.vgs, l, vds, vsb)
    run_folder = Path(run_folder)
    spice.run(deck, run_folder, name="widths", files=["widths.txt"])
    data = spice.read_wrdata(run_folder / "widths.txt", ["v-sweep"] + columns, len(table.vgs))[0]
    result = {}
    for k, device in enumerate(devices):
        where = f"{device} at {corner}"
        vgs_table = lookup.look_up(device, corner, "vgs", gm_id=gm_id, l=l, vds=vds, vsb=vsb, folder=folder)
        id_w = lookup.look_up(device, corner, "id_w", gm_id=gm_id, l=l, vds=vds, vsb=vsb, folder=folder)
        result[device] = []
        for n, width in enumerate(widths):
            column = 1 + 2 * (k * len(widths) + n)
            current, gm = np.abs(data[:, column]), np.abs(data[:, column + 1])
            ratio = np.divide(gm, current, out=np.zeros_like(gm), where=current > 0)
            vgs = lookup.solve_vgs(table.vgs, ratio, gm_id, f"{where}, W = {width:g} um")
            at = float(np.exp(PchipInterpolator(table.vgs, np.log(np.maximum(current, 1e-30)))(vgs)))
            result[device].append((width, at / width / id_w, vgs - vgs_table))
    return result
