"""Look-ups in the device tables in the manner of the gm/ID method."""

import math
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from ophel_sizer import spice, tables

BOLTZMANN = 1.380649e-23

# quantity: what it is
QUANTITIES = {
    "vgs": "gate-source voltage (V), magnitude for PMOS",
    "id_w": "drain current per um of width (A/um)",
    "gm_w": "transconductance per um of width (S/um)",
    "gds_w": "output conductance per um of width (S/um)",
    "cgg_w": "gate capacitance per um of width, overlaps included (F/um)",
    "gm_id": "gm/ID (1/V)",
    "gm_gds": "intrinsic gain gm/gds",
    "ft": "transit frequency gm / (2 pi Cgg) (Hz)",
    "vdsat": "saturation voltage (V)",
    "vth": "threshold voltage (V)",
    "sth_w": "drain thermal noise current density per um of width (A^2/Hz/um)",
    "sfl10k_w": "drain flicker noise current density at 10 kHz per um of width (A^2/Hz/um)",
    "sfl100k_w": "drain flicker noise current density at 100 kHz per um of width (A^2/Hz/um)",
    "gamma": "drain thermal noise over 4kT gm",
}


class LookUpError(ValueError):
    pass


_cache = {}


def table(corner, folder=None):
    """The table of one corner, loaded once for each version of its file."""
    tables.corner(corner)
    path = Path(folder or tables.FOLDER) / f"{corner}.npz"
    try:
        key = (str(path), path.stat().st_mtime_ns)
    except OSError:
        raise LookUpError(f"{path}: no such table; run make tables") from None
    if key not in _cache:
        loaded = tables.load(path)
        if loaded.meta["corner"] != corner:
            raise LookUpError(f"{path}: holds the {loaded.meta['corner']} corner, not {corner}")
        if loaded.meta["kit"] != spice.KIT:
            raise LookUpError(f"{path}: built with the kit {loaded.meta['kit']}, not {spice.KIT}")
        _cache[key] = loaded
    return _cache[key]


def check_range(name, value, axis, unit, where):
    lo, hi = float(axis[0]), float(axis[-1])
    if not lo - 1e-9 <= value <= hi + 1e-9:
        raise LookUpError(f"{where}: {name} = {value:g} {unit} is outside the table ({lo:g} to {hi:g} {unit})")


def length_index(lengths, l, where):
    """L is taken only at a table length, because interpolating in L misses by up to 9 % at short L."""
    check_range("l", l, lengths, "um", where)
    match = np.flatnonzero(np.isclose(lengths, l, rtol=0, atol=1e-6))
    if len(match) != 1:
        raise LookUpError(f"{where}: l = {l:g} um is not a table length ({', '.join(f'{v:g}' for v in lengths)} um)")
    return int(match[0])


def bilinear(x_axis, y_axis, x, y):
    """((i, j), weight) of the four grid points around (x, y), for a plane through them."""
    found = []
    for axis, value in ((x_axis, x), (y_axis, y)):
        value = min(max(value, axis[0]), axis[-1])
        k = min(max(int(np.searchsorted(axis, value)), 1), len(axis) - 1)
        a = (value - axis[k - 1]) / (axis[k] - axis[k - 1])
        found.append(((k - 1, 1 - a), (k, a)))
    return [((i, j), wi * wj) for i, wi in found[0] for j, wj in found[1]]


def curves(table_, device, l, vds, vsb, w=None):
    """Every stored quantity against VGS at one table L and at any VDS and VSB.

    Currents, conductances, capacitances and noise densities are interpolated as logarithms,
    so that a current that falls exponentially below threshold is carried without a kink.
    With a width w below the table's own, the DC quantities come from the narrow-width sweeps,
    interpolated in log W; the others stay those of the table's width.
    """
    where = f"{device} at {table_.corner}"
    if device not in table_.values:
        raise LookUpError(f"{where}: no such device in {table_.path.name} ({', '.join(table_.values)})")
    index = length_index(table_.lengths[device], l, where)
    check_range("vsb", vsb, table_.vsb, "V", where)
    check_range("vds", vds, table_.vds, "V", where)
    weights = bilinear(table_.vsb, table_.vds, vsb, vds)

    def at_bias(array, logarithmic):
        values = np.log(array) if logarithmic else array
        return sum(weight * values[i, j] for (i, j), weight in weights)

    result = {}
    for q, array in table_.values[device].items():
        result[q] = (at_bias(array[index], q in tables.LOGARITHMIC), q in tables.LOGARITHMIC)
    width = table_.meta["width_um"]
    if w is not None and w < width - 1e-9:
        narrow = table_.narrow[device]
        widths = list(narrow["w"]) + [width]
        if w < widths[0] - 1e-9:
            raise LookUpError(f"{where}: w = {w:g} um is below the narrowest table width ({widths[0]:g} um)")
        k = min(max(int(np.searchsorted(widths, w)), 1), len(widths) - 1)
        a = (math.log(w) - math.log(widths[k - 1])) / (math.log(widths[k]) - math.log(widths[k - 1]))
        for q in tables.DC_QUANTITIES:
            logarithmic = q in tables.LOGARITHMIC
            sides = []
            for j in (k - 1, k):
                if j == len(widths) - 1:
                    sides.append(result[q][0])
                else:
                    # the narrow sweep holds the device's own current; per-um values come from it
                    values = narrow[q][index, j]
                    if q in ("id", "gm", "gds"):
                        values = values * (width / widths[j])
                    sides.append(at_bias(values, logarithmic))
            result[q] = ((1 - a) * sides[0] + a * sides[1], logarithmic)
    return result


def solve_vgs(vgs, gm_id, target, where):
    """The greatest VGS at which gm/ID equals the target.

    gm/ID need not fall everywhere: pfet_01v8 at ff shows a small rise near 1 V. Where a
    target is met more than once, the crossing nearest strong inversion is taken.
    """
    vgs, gm_id = np.asarray(vgs, dtype=float), np.asarray(gm_id, dtype=float)
    low, high = float(np.min(gm_id)), float(np.max(gm_id))
    if not low <= target <= high:
        raise LookUpError(f"{where}: gm_id = {target:g} /V is outside what the device reaches here "
                          f"({low:.3g} to {high:.3g} /V)")
    curve = PchipInterpolator(vgs, gm_id)
    for k in range(len(vgs) - 2, -1, -1):
        a, b = gm_id[k], gm_id[k + 1]
        if min(a, b) <= target <= max(a, b):
            if a == b:
                return float(vgs[k + 1])
            return float(brentq(lambda v: curve(v) - target, vgs[k], vgs[k + 1]))


def look_up(device, corner, quantity, *, l, vds, vsb=0.0, gm_id=None, vgs=None, w=None, folder=None):
    """One quantity of one device at L (um), VDS and VSB (V), and either gm/ID or VGS.

    PMOS voltages are magnitudes: vgs is VSG, vds is VSD and vsb is VBS.
    Example: look_up("nfet_01v8", "tt", "id_w", gm_id=10, l=1.0, vds=0.5, vsb=0.2)
    """
    if quantity not in QUANTITIES:
        raise LookUpError(f"no quantity {quantity!r}; known: {', '.join(QUANTITIES)}")
    if (gm_id is None) == (vgs is None):
        raise LookUpError("give exactly one of gm_id and vgs")
    table_ = table(corner, folder)
    where = f"{device} at {corner}, l = {l:g} um, vds = {vds:g} V, vsb = {vsb:g} V"
    c = curves(table_, device, l, vds, vsb, w)

    def at(q, v):
        curve, logarithmic = c[q]
        value = float(PchipInterpolator(table_.vgs, curve)(v))
        return math.exp(value) if logarithmic else value

    if gm_id is not None:
        ratio = np.exp(c["gm"][0] - c["id"][0])
        vgs = solve_vgs(table_.vgs, ratio, gm_id, where)
    else:
        check_range("vgs", vgs, table_.vgs, "V", where)

    width = table_.meta["width_um"]
    kelvin = table_.meta["temp_c"] + 273.15
    if quantity == "vgs":
        return vgs
    if quantity in ("vdsat", "vth"):
        return at(quantity, vgs)
    if quantity in ("id_w", "gm_w", "gds_w", "cgg_w", "sth_w", "sfl10k_w", "sfl100k_w"):
        return at(quantity[:-2], vgs) / width
    gm = at("gm", vgs)
    if quantity == "gm_id":
        return gm / at("id", vgs)
    if quantity == "gm_gds":
        return gm / at("gds", vgs)
    if quantity == "ft":
        return gm / (2 * math.pi * at("cgg", vgs))
    return at("sth", vgs) / (4 * BOLTZMANN * kelvin * gm)


def at_current(device, corner, *, id_w, l, vds, vsb=0.0, w=None, folder=None):
    """Every quantity of one device carrying id_w (A/um) at L (um), VDS and VSB (V), as a dict.

    The gate voltage is found on the table's own ID curve, so a device in weak inversion is
    placed as exactly as one in strong inversion. For a device of width w below the table's,
    the DC quantities are those of its width, and the gate capacitance and noise are those of
    the table's width at the same current density, with the noise scaled by the square of the
    gm ratio for flicker and by the gm ratio for thermal noise.
    """
    if not (isinstance(id_w, (int, float)) and math.isfinite(id_w) and id_w > 0):
        raise LookUpError(f"{device} at {corner}: id_w = {id_w!r} A/um is not a positive current density")
    table_ = table(corner, folder)
    where = f"{device} at {corner}, l = {l:g} um, vds = {vds:g} V, vsb = {vsb:g} V"
    width = table_.meta["width_um"]

    def place(c):
        log_id = PchipInterpolator(table_.vgs, c["id"][0])
        target = math.log(id_w * width)
        grid_values = log_id(table_.vgs)
        if not grid_values[0] <= target <= grid_values[-1]:
            raise LookUpError(f"{where}: id_w = {id_w:.4g} A/um is outside what the device carries here "
                              f"({math.exp(grid_values[0]) / width:.3g} to {math.exp(grid_values[-1]) / width:.3g} A/um)")
        k = int(np.searchsorted(grid_values, target))
        k = min(max(k, 1), len(table_.vgs) - 1)
        vgs = float(brentq(lambda v: log_id(v) - target, table_.vgs[k - 1], table_.vgs[k]))
        names = ("vdsat", "vth", "id", "gm", "gds", "cgg", "sth", "sfl10k", "sfl100k")
        values = PchipInterpolator(table_.vgs, np.stack([c[q][0] for q in names], axis=1))(vgs)
        found = {"vgs": vgs}
        for q, value in zip(names, values):
            found[q if q in ("vdsat", "vth") else q + "_w"] = (float(value) if q in ("vdsat", "vth")
                                                              else math.exp(float(value)) / width)
        return found

    result = place(curves(table_, device, l, vds, vsb))
    if w is not None and w < width - 1e-9:
        own = place(curves(table_, device, l, vds, vsb, w))
        ratio = own["gm_w"] / result["gm_w"]
        own["cgg_w"] = result["cgg_w"]
        own["sth_w"] = result["sth_w"] * ratio
        own["sfl10k_w"] = result["sfl10k_w"] * ratio ** 2
        own["sfl100k_w"] = result["sfl100k_w"] * ratio ** 2
        result = own
    result["gm_id"] = result["gm_w"] / result["id_w"]
    return result
