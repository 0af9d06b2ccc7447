"""Predictions of the biquad from its sizing record, the device tables and the equations module."""

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np
import sympy
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from ophel_sizer import cells, equations, lookup, tables

CORNERS = ("tt", "ss", "ff")
HEADROOM_CORNERS = ("ss", "ss_cold")
PHASE_CORNER = "ss"
BOLTZMANN = 1.380649e-23
THD_LIMIT = 0.01  # the dynamic-range row's 1 % point
NOISE_SPAN = (0.1, 2.0)  # integration band over f0
NOISE_POINTS = 400
SWEEP_POINTS = 4001
MIN_MARGIN = 0.05  # V over vdsat


class PredictError(ValueError):
    pass


# DEVICES

@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    current: float
    vgs: float
    vdsat: float
    gm: float
    gds: float
    cgg: float
    sth: float
    sfl10k: float
    sfl100k: float

    def noise(self, f):
        """Drain current noise density (A^2/Hz) at f: the thermal floor and the flicker slope of the tables."""
        slope = math.log10(self.sfl10k / self.sfl100k)
        return self.sth + self.sfl10k * (1e4 / np.asarray(f, dtype=float)) ** slope

    def flicker(self, f):
        slope = math.log10(self.sfl10k / self.sfl100k)
        return self.sfl10k * (1e4 / np.asarray(f, dtype=float)) ** slope


def clip_vds(vds):
    return min(max(vds, 0.05), 1.8)


def device(size, current, corner, *, vds, vsb=0.0, folder=None):
    """Operating point of one drawn device of the record carrying `current` (A)."""
    if not current > 0:
        raise PredictError(f"{size['model']}: a current of {current:g} A cannot be placed")
    return placed(size["model"], size["w"], size["l"], current, corner, round(clip_vds(vds), 9),
                  round(min(max(vsb, 0.0), 0.9), 9), str(folder) if folder else None)


@lru_cache(maxsize=65536)
def placed(model, w, l, current, corner, vds, vsb, folder):
    point = lookup.at_current(model, corner, id_w=current / w, l=l, vds=vds, vsb=vsb, w=w, folder=folder)
    return Device(model, w, l, current, point["vgs"], point["vdsat"], point["gm_w"] * w, point["gds_w"] * w,
                  point["cgg_w"] * w, point["sth_w"] * w, point["sfl10k_w"] * w, point["sfl100k_w"] * w)


def diode(size, current, corner, folder=None):
    """A diode-connected device, its VDS equal to its VGS."""
    return placed_diode(size["model"], size["w"], size["l"], current, corner, str(folder) if folder else None)


@lru_cache(maxsize=4096)
def placed_diode(model, w, l, current, corner, folder):
    size = {"model": model, "w": w, "l": l}
    vds = 0.6
    for _ in range(4):
        d = device(size, current, corner, vds=vds, folder=folder)
        vds = d.vgs
    return d


def body_gm(size, current, corner, *, vds, vsb, folder=None):
    """Body transconductance of a device from the VSB axis of the tables, at the device's VGS."""
    d = device(size, current, corner, vds=vds, vsb=vsb, folder=folder)
    step = 0.02
    low, high = max(vsb - step, 0.0), min(vsb + step, 0.9)
    ids = [lookup.look_up(size["model"], corner, "id_w", vgs=d.vgs, l=size["l"], vds=clip_vds(vds), vsb=v,
                          w=size["w"], folder=folder) * size["w"] for v in (low, high)]
    return -(ids[1] - ids[0]) / (high - low)


def passives(corner, folder=None):
    meta = lookup.table(corner, folder).meta
    if "passives" not in meta:
        raise PredictError(f"the {corner} table has no resistor and capacitor figures; run make tables")
    return meta["passives"]


def resistance(size, corner, folder=None):
    found = passives(corner, folder).get(size["model"])
    if found is None:
        raise PredictError(f"the {corner} table has no figures for {size['model']}")
    return found["ohm_per_um"] * size["l"] + found["end_ohm"]


def mim_capacitance(side, count, corner, folder=None):
    mim = passives(corner, folder)["cap_mim_m3_1"]
    return count * mim["f_per_um2"] * (side + mim["edge_um"]) ** 2


def vdd_of(corner):
    return tables.corner(corner).vdd


# RECORD VIEW

@dataclass
class Cell:
    name: str
    scale: int
    zc: list
    outputs: list

    def units(self, code):
        return self.scale * code

    def sources(self, side):
        return [out for out, sign in self.outputs if (sign == "+") == (side == "a")]

    def sinks(self, side):
        return [out for out, sign in self.outputs if (sign == "+") == (side == "b")]

    def nmos_diodes(self, side):
        sinks = self.sinks(side)
        return [sinks[i:i + 2] for i in range(0, len(sinks), 2)]

    def follower_diodes(self, per_diode):
        outputs = ["z"] + list(self.zc)
        return [outputs[i:i + per_diode] for i in range(0, len(outputs), per_diode)]


def view(record, name):
    entry = record["cells"][name]
    return Cell(name, entry.get("scale", 1), list(entry["zc"]), [list(o) for o in entry["outputs"]])


def unit_current(record):
    return record["bias"]["unit_n"]["current_ua"] * 1e-6


def top_code(record):
    return sum(record["transconductor"]["groups"])


# TRANSCONDUCTOR UNIT

@dataclass
class Levels:
    vdd: float
    vcn: float
    vcp: float
    drain: float  # pair drain level at the 1 MHz code


def levels(record, corner, units, folder=None):
    """Cascode gate levels and the pair's drain level of a cell with `units` active units, from the
    bias diodes and the PMOS load."""
    vdd = vdd_of(corner)
    unit = unit_current(record)
    vcn = diode(record["bias"]["cascode_bias_n"], unit, corner, folder).vgs
    vcp = vdd - diode(record["bias"]["cascode_bias_p"], unit, corner, folder).vgs
    load = device(record["transconductor"]["load_p"], units * unit, corner, vds=0.3, folder=folder)
    return Levels(vdd, vcn, vcp, vdd - load.vgs)


def cell_unit(record, name, code, corner, folder=None):
    """The levels and the transconductor unit of one cell at a code."""
    lv = levels(record, corner, view(record, name).units(code), folder)
    return lv, pair_unit(record, corner, lv.drain, folder)


@dataclass
class Unit:
    corner: str
    side: Device  # one finger
    fingers: int
    gm: float  # of one side
    gms: float  # of one side, gm + gmbs
    r: float
    source: float
    tail: Device
    k_param: float  # K of one unit, Gm^2 / IS

    @property
    def x(self):
        return self.gms * self.r / 2

    @property
    def current(self):
        return 2 * self.fingers * self.side.current

    @property
    def gm_unit(self):
        return math.sqrt(self.k_param * self.current)


def pair_unit(record, corner, drain, folder=None):
    """One unit of the transconductor: Gm = gm / (1 + (gm + gmbs) R / 2) for each side's pair of fingers."""
    t = record["transconductor"]
    pair, fingers = t["pair"], t["pair"]["fingers_per_side"]
    vref = record["levels"]["vref"]
    unit = unit_current(record)
    finger = unit / fingers
    source = 0.35
    for _ in range(5):
        d = device(pair, finger, corner, vds=drain - source, vsb=source, folder=folder)
        source = vref - d.vgs
    gm = fingers * d.gm
    gms = gm + fingers * body_gm(pair, finger, corner, vds=drain - source, vsb=source, folder=folder)
    r = resistance(t["degeneration"], corner, folder)
    tail = device(record["bias"]["unit_n"], unit, corner, vds=source, folder=folder)
    gm_unit = gm / (1 + gms * r / 2)
    return Unit(corner, d, fingers, gm, gms, r, source, tail, gm_unit ** 2 / (2 * unit))


def transconductance(unit, units):
    """Gm = sqrt(K IS), with K and IS both proportional to the active units."""
    return math.sqrt(units * unit.k_param * units * unit.current)


# LARGE SIGNAL

def vgs_curve(size, corner, vds, folder=None):
    """VGS against (current of one device, VSB), from the table's ID curves at every VSB point."""
    table_ = lookup.table(corner, folder)
    vds = clip_vds(vds)
    width = table_.meta["width_um"]
    inverse = []
    for vsb in table_.vsb:
        curve = lookup.curves(table_, size["model"], size["l"], vds, float(vsb), size["w"])["id"][0]
        row = np.maximum.accumulate(np.asarray(curve)) + 1e-12 * np.arange(len(curve))
        inverse.append(PchipInterpolator(row + math.log(size["w"] / width), table_.vgs))

    def vgs(current, vsb):
        vsb = min(max(vsb, table_.vsb[0]), table_.vsb[-1])
        j = min(max(int(np.searchsorted(table_.vsb, vsb)), 1), len(table_.vsb) - 1)
        a = (vsb - table_.vsb[j - 1]) / (table_.vsb[j] - table_.vsb[j - 1])
        value = math.log(current)
        return float((1 - a) * inverse[j - 1](value) + a * inverse[j](value))
    return vgs


@dataclass
class Transfer:
    vd: np.ndarray  # differential input, V
    out: np.ndarray  # output current of one unit, A
    source_low: np.ndarray  # lower of the two source levels, V
    current: np.ndarray  # larger of the two side currents, A


def unit_transfer(record, corner, drain, folder=None, points=241):
    """Large-signal output of one unit against its input, with the tails held and the body effect kept."""
    t = record["transconductor"]
    pair, fingers = t["pair"], t["pair"]["fingers_per_side"]
    vref = record["levels"]["vref"]
    unit = unit_current(record)
    r = resistance(t["degeneration"], corner, folder)
    curve = vgs_curve(pair, corner, drain - 0.35, folder)

    def source_of(gate, current):
        source = 0.35
        for _ in range(30):
            source = gate - curve(current / fingers, source)
        return source

    shares = np.linspace(-0.97, 0.97, points) * unit
    vd, low, high = [], [], []
    for i in shares:
        source_b = source_of(vref, unit - i)
        source_a = source_b + i * r
        gate_a = source_a + curve((unit + i) / fingers, source_a)
        vd.append(gate_a - vref)
        low.append(min(source_a, source_b))
        high.append(unit + abs(i))
    return Transfer(np.array(vd), 2 * shares, np.array(low), np.array(high))


def harmonics(transfer, amplitude, samples=256):
    """Fundamental (A) and THD of the unit's output for a sine of the given amplitude at its input."""
    if not (transfer.vd[0] < -amplitude and amplitude < transfer.vd[-1]):
        raise PredictError(f"an input of {amplitude * 1e3:.0f} mV peak leaves the unit's range")
    theta = 2 * math.pi * np.arange(samples) / samples
    out = np.interp(amplitude * np.sin(theta), transfer.vd, transfer.out)
    spectrum = np.abs(np.fft.rfft(out)) / samples * 2
    return spectrum[1], math.sqrt(float(np.sum(spectrum[2:12] ** 2))) / spectrum[1]


def amplitude_for(transfer, output_peak):
    """Input amplitude of one unit for a fundamental output of `output_peak` (A)."""
    top = min(-transfer.vd[0], transfer.vd[-1]) * 0.999
    if harmonics(transfer, top)[0] < output_peak:
        raise PredictError(f"one unit cannot deliver {output_peak * 1e6:.3g} uA peak")
    return brentq(lambda a: harmonics(transfer, a)[0] - output_peak, 1e-6, top, xtol=1e-7)


def thd_at(transfer, output_peak):
    return harmonics(transfer, amplitude_for(transfer, output_peak))[1]


def linear_level(transfer, limit=THD_LIMIT):
    """Fundamental output of one unit (A peak) at which its THD reaches the limit."""
    top = min(-transfer.vd[0], transfer.vd[-1]) * 0.999
    if harmonics(transfer, top)[1] < limit:
        return harmonics(transfer, top)[0]
    amplitude = brentq(lambda a: harmonics(transfer, a)[1] - limit, 1e-4, top, xtol=1e-6)
    return harmonics(transfer, amplitude)[0]


# POLES AND PARASITICS

def bota_poles(record, cell, code, corner, folder=None):
    """Mirror poles of one transconductor (rad/s): the PMOS load diode and the slowest NMOS diode."""
    t = record["transconductor"]
    current = cell.units(code) * unit_current(record)
    load = device(t["load_p"], current, corner, vds=0.3, folder=folder)
    gates = 1 + max(len(cell.sources(side)) + len(cell.nmos_diodes(side)) for side in "ab")
    p_pole = load.gm / (gates * load.cgg)
    n = diode(t["mirror_n"], current, corner, folder)
    most = max((len(group) for side in "ab" for group in cell.nmos_diodes(side)), default=1)
    n_pole = n.gm / ((1 + most) * n.cgg)
    return p_pole, n_pole


def follower_pole(record, cell, corner, folder=None):
    f = record["follower"]
    ib = f["ib_units"] * unit_current(record)
    d = diode(f["mirror_p"], ib, corner, folder)
    most = max(len(group) for group in cell.follower_diodes(f["copies_per_diode"]))
    return d.gm / ((1 + most) * d.cgg)


def bota_gain(s, p_pole, n_pole):
    """An x output is a PMOS copy of one side less an NMOS copy of the other, so it sees the PMOS pole
    whole and the NMOS pole on half of its current."""
    return 1 / (1 + s / p_pole) * (1 + 1 / (1 + s / n_pole)) / 2


def loop_phase(record, cells_, code, corner=PHASE_CORNER, f0=1e6, folder=None):
    """Excess phase (degrees) of the mirror poles around the two-integrator loop at f0."""
    s = 2j * math.pi * f0
    total = 0.0
    for cell in cells_:
        p, n = bota_poles(record, cell, code, corner, folder)
        total += -math.degrees(np.angle(bota_gain(s, p, n)))
        total += math.degrees(math.atan(f0 * 2 * math.pi / follower_pole(record, cell, corner, folder)))
    return total


def z_parasitic(record, cell, code, unit, corner, folder=None):
    """Capacitance at z (F) from the pair gates: the active fingers with their sources partly
    following the gate, the idle ones near cut-off."""
    t = record["transconductor"]
    active = cell.units(code) * unit.fingers
    idle = cell.units(top_code(record)) * unit.fingers - active
    follow = (unit.gm / unit.gms) * (1 + unit.gms * unit.r) / (2 + unit.gms * unit.r)
    pair = t["pair"]
    off = lookup.look_up(pair["model"], corner, "cgg_w", vgs=0.0, l=pair["l"], vds=0.5, vsb=0.0,
                         folder=folder) * pair["w"]
    return active * unit.side.cgg * (1 - 0.8 * follow) + idle * off


# BIQUAD

@lru_cache(maxsize=None)
def lossy_analysis():
    return equations.analyse(ideal=False)


def bp_transfer():
    analysis = lossy_analysis()
    block = analysis.block
    names = ("gm1", "gm2", "c1", "c2", "alpha1", "alpha2", "gamma1", "gamma2", "beta1", "beta2")
    symbols = [block.symbols[n] for n in names if n in block.symbols]
    return sympy.lambdify([equations.s] + symbols, analysis.outputs["bp"].transfer, "numpy"), names


def lp_transfer():
    analysis = lossy_analysis()
    block = analysis.block
    names = ("gm1", "gm2", "c1", "c2", "alpha1", "alpha2", "gamma1", "gamma2", "beta1", "beta2")
    symbols = [block.symbols[n] for n in names if n in block.symbols]
    return sympy.lambdify([equations.s] + symbols, analysis.outputs["lp"].transfer, "numpy")


def response_figures(gm1, gm2, c1, c2, gain1=None, gain2=None, follow1=None, follow2=None):
    """f0, Q and BW of the band-pass output, found as a bench finds them: f0 at the geometric mean of the
    -3 dB points, Q as f0 over their distance."""
    function, _ = bp_transfer()
    ideal_f0 = math.sqrt(gm1 * gm2 / (c1 * c2)) / (2 * math.pi)
    f = np.logspace(math.log10(ideal_f0 / 20), math.log10(ideal_f0 * 20), SWEEP_POINTS)
    s = 2j * math.pi * f
    one = np.ones_like(s)
    g1 = gain1(s) if gain1 else one
    g2 = gain2(s) if gain2 else one
    a1 = follow1(s) if follow1 else one
    a2 = follow2(s) if follow2 else one
    h = np.abs(function(s, gm1, gm2, c1, c2, a1, a2, g1, g2, one, one))
    k = int(np.argmax(h))
    if k in (0, len(f) - 1):
        raise PredictError("the band-pass response has no peak in the swept band")
    edge = h[k] / math.sqrt(2)
    below = np.flatnonzero(h[:k] < edge)
    above = np.flatnonzero(h[k:] < edge)
    if not len(below) or not len(above):
        raise PredictError("the band-pass response has no -3 dB points in the swept band")
    lo_i, hi_i = below[-1], k + above[0]
    f_lo = float(np.interp(edge, [h[lo_i], h[lo_i + 1]], [f[lo_i], f[lo_i + 1]]))
    f_hi = float(np.interp(-edge, [-h[hi_i - 1], -h[hi_i]], [f[hi_i - 1], f[hi_i]]))
    f0 = math.sqrt(f_lo * f_hi)
    return {"f0_hz": f0, "q": f0 / (f_hi - f_lo), "bw_hz": f_hi - f_lo}


# NOISE
# Each group of devices reaches the low-pass output through one node of the biquad, so the
# transfer of each group comes from the equations module with a unit current at that node.

@dataclass
class Group:
    name: str
    cell: str
    node: str  # where its current enters the biquad, or "v1"/"v2" for a transconductor's input noise
    density: object  # f -> A^2/Hz (or V^2/Hz for an input-noise group)
    devices: list = field(default_factory=list)
    resistor_body: bool = False


def node_transfers(frequencies, values):
    """Low-pass output over a unit current into each node of the biquad netlist."""
    block = equations.read_netlist()
    numbers = {block.symbols[k]: v for k, v in values.items()}
    numbers.update({block.symbols[k]: 1 for k in equations.NONIDEAL if k in block.symbols})
    found = {}
    for node in ("in", "f1", "z1", "z2", "lp"):
        transfer = equations.transfer_from(block, node, values=numbers)["lp"]
        function = sympy.lambdify(equations.s, transfer, "numpy")
        found[node] = np.asarray(function(2j * math.pi * frequencies), dtype=complex) * np.ones_like(frequencies)
    return found


def input_noise_groups(record, code, corner="tt", folder=None):
    """Noise groups of both cells at the code, with the share of each device family."""
    f_ = record["follower"]
    t = record["transconductor"]
    unit = unit_current(record)
    ib = f_["ib_units"] * unit
    kelvin = tables.corner(corner).temp + 273.15
    groups = []
    for name in ("cfta1", "cfta2"):
        cell = view(record, name)
        index = name[-1]
        input_node = "in" if name == "cfta2" else "f1"
        z_node = f"z{index}"

        # follower input: the input device, the IB sources and the 1:ib_units copy of the PMOS bias line
        min_ = device(f_["input"], ib, corner, vds=0.3, folder=folder)
        mib = device(record["bias"]["unit_p"], unit, corner, vds=0.3, folder=folder)
        mnp = device(record["bias"]["unit_n"], unit, corner, vds=0.5, folder=folder)
        mpb = diode(record["bias"]["unit_p"], unit, corner, folder)
        copies = f_["ib_units"] ** 2
        groups.append(Group(f"{name} follower input and IB", name, input_node,
                            lambda f, a=min_, b=mib, n=f_["ib_units"], c=copies, p=mnp, q=mpb:
                            a.noise(f) + n * b.noise(f) + c * (p.noise(f) + q.noise(f)),
                            [min_, mib, mnp, mpb]))

        # follower z copy: feeder, PMOS diode, copy and sinks
        feeder = device(f_["input"], ib, corner, vds=0.5, folder=folder)
        pd = diode(f_["mirror_p"], ib, corner, folder)
        po = device(f_["mirror_p"], ib, corner, vds=0.3, folder=folder)
        sink = device(record["bias"]["unit_n"], unit, corner, vds=0.3, folder=folder)
        groups.append(Group(f"{name} follower z copy", name, z_node,
                            lambda f, a=feeder, b=pd, c=po, d=sink, n=f_["ib_units"]:
                            a.noise(f) + b.noise(f) + c.noise(f) + n * d.noise(f),
                            [feeder, pd, po, sink]))

        # transconductor: pair, tails, degeneration and loads, as a voltage at its input
        units = cell.units(code)
        _, u = cell_unit(record, name, code, corner, folder)
        gm_cell = transconductance(u, units)
        x = u.x
        side = u.side
        load = device(t["load_p"], units * unit, corner, vds=0.3, folder=folder)
        r_body = 4 * BOLTZMANN * kelvin / u.r

        def pair_density(f, units=units, side=side, u=u, x=x, load=load, gm_cell=gm_cell):
            per_unit = (2 * u.fingers * side.noise(f) / (1 + x) ** 2
                        + 2 * u.tail.noise(f) * (x / (1 + x)) ** 2)
            return (units * per_unit + 2 * load.noise(f)) / gm_cell ** 2

        def body_density(f, units=units, x=x, gm_cell=gm_cell, r_body=r_body):
            return units * r_body * (2 * x / (1 + x)) ** 2 / gm_cell ** 2 * np.ones_like(np.asarray(f, dtype=float))

        groups.append(Group(f"{name} transconductor pair, tails and loads", name, f"v{index}", pair_density,
                            [side, u.tail, load]))
        groups.append(Group(f"{name} degeneration body (res_xhigh_po)", name, f"v{index}", body_density,
                            resistor_body=True))

        # transconductor outputs that reach the low-pass output
        copy = device(t["load_p"], units * unit, corner, vds=0.3, folder=folder)
        feeder_p = device(t["load_p"], units * unit, corner, vds=0.3, folder=folder)
        nd = diode(t["mirror_n"], units * unit, corner, folder)
        nc = device(t["mirror_n"], units * unit, corner, vds=0.3, folder=folder)
        targets = {"cfta1": {"xn": "in", "xp_lp": "lp"}, "cfta2": {"xp": "f1", "xn": "in"}}[name]
        for out, node in targets.items():
            groups.append(Group(f"{name} {out} copy and its NMOS mirror", name, node,
                                lambda f, a=copy, b=feeder_p, c=nd, d=nc: a.noise(f) + b.noise(f) + c.noise(f) + d.noise(f),
                                [copy, feeder_p, nd, nc]))
    return groups


def noise(record, code, c1, c2, f0, corner="tt", folder=None, with_body=True):
    """Input-referred noise of the low-pass response, integrated over the band, and each group's share."""
    low, high = NOISE_SPAN
    f = np.logspace(math.log10(low * f0), math.log10(high * f0), NOISE_POINTS)
    gms = gm_pair(record, code, corner, folder)
    values = {"gm1": gms["cfta1"], "gm2": gms["cfta2"], "c1": c1, "c2": c2}
    transfers = node_transfers(f, values)
    lp = transfers["in"]
    block = equations.read_netlist()
    voltage = {"v1": voltage_transfer(block, "z1", transfers, gms["cfta1"]),
               "v2": voltage_transfer(block, "z2", transfers, gms["cfta2"])}
    shares = {}
    total = np.zeros_like(f)
    for group in input_noise_groups(record, code, corner, folder):
        if group.resistor_body and not with_body:
            continue
        transfer = voltage[group.node] if group.node.startswith("v") else transfers[group.node]
        density = group.density(f) * np.abs(transfer / lp) ** 2
        total += density
        shares[group.name] = float(np.trapezoid(density, f))
    integrated = float(np.trapezoid(total, f))
    return {"rms_a": math.sqrt(integrated), "band_hz": [low * f0, high * f0],
            "shares": {name: value / integrated for name, value in shares.items()}}


def voltage_transfer(block, z_node, transfers, gm):
    """Low-pass output over a noise voltage at a transconductor's input: it reaches every output
    of that transconductor at once, each with its own sign."""
    total = 0
    for element in block.elements:
        if element.kind != "G" or element.nodes[2] != z_node:
            continue
        a, b = element.nodes[:2]
        for node, sign in ((a, -1), (b, 1)):
            if node == "0":
                continue
            if node in transfers:
                total = total + sign * gm * transfers[node]
            elif node in block.ports[1:]:
                continue  # an output other than lp, which the low-pass response does not see
            else:
                raise PredictError(f"no transfer from node {node}")
    return total


# FIGURES

def gm_pair(record, code, corner, folder=None):
    return {name: transconductance(cell_unit(record, name, code, corner, folder)[1], view(record, name).units(code))
            for name in ("cfta1", "cfta2")}


def total_capacitance(record, name, code, corner, folder=None):
    """The drawn capacitor at the corner's MIM figures, and the pair gates at z."""
    caps = record["capacitors"]
    index = name[-1]
    drawn = caps[f"c{index}"] * mim_ratio(corner, folder)
    _, u = cell_unit(record, name, code, corner, folder)
    return drawn + z_parasitic(record, view(record, name), code, u, corner, folder)


def mim_ratio(corner, folder=None):
    """MIM capacitance at a corner over tt, for a plate of the largest size."""
    side = 30.0
    return mim_capacitance(side, 1, corner, folder) / mim_capacitance(side, 1, "tt", folder)


def lead_zero(record, name, code, corner, folder=None):
    """The zero (rad/s) that the lead resistor under a cell's MIM plates gives its integrator at a code,
    or None where the record has no lead network or the code leaves its switch closed.

    The z voltage is the current times R + 1/(sC), so the zero acts on every path from z, as a
    factor 1 + s/wz on the cell's Gm.
    """
    lead = record["capacitors"].get("lead")
    if not lead or not code >> lead["bit"] & 1:
        return None
    drawn = record["capacitors"][f"c{name[-1]}"] * mim_ratio(corner, folder)
    return 1 / (resistance(lead["resistor"], corner, folder) * drawn)


def response(record, code, corner, folder=None, poles=True):
    gms = gm_pair(record, code, corner, folder)
    c1 = total_capacitance(record, "cfta1", code, corner, folder)
    c2 = total_capacitance(record, "cfta2", code, corner, folder)
    gains, follows = {}, {}
    for name in ("cfta1", "cfta2"):
        cell = view(record, name)
        wz = lead_zero(record, name, code, corner, folder)
        lead = (lambda s, wz=wz: 1 + s / wz) if wz else (lambda s: 1)
        if poles:
            p, n = bota_poles(record, cell, code, corner, folder)
            gains[name] = (lambda s, p=p, n=n, lead=lead: bota_gain(s, p, n) * lead(s))
            fp = follower_pole(record, cell, corner, folder)
            follows[name] = (lambda s, fp=fp: 1 / (1 + s / fp))
        elif wz:
            gains[name] = lead
    figures = response_figures(gms["cfta1"], gms["cfta2"], c1, c2, gains.get("cfta1"), gains.get("cfta2"),
                               follows.get("cfta1"), follows.get("cfta2"))
    figures.update({"gm1_s": gms["cfta1"], "gm2_s": gms["cfta2"], "c1_f": c1, "c2_f": c2})
    return figures


def amp_tail_units(record, code):
    """Tail units of a follower's error amplifier at a code: the fixed ones and those on the tail
    gates of the groups that the code turns on."""
    amp = record["follower"]["amp"]
    extra = amp.get("code_tail_units", [])
    return amp["tail_units"] + sum(units for k, units in enumerate(extra) if code >> k & 1)


def supply(record, code, corner="tt", folder=None):
    """Supply current (A) by block at a code, from the branch currents that the topology sets."""
    f_ = record["follower"]
    unit = unit_current(record)
    ib = f_["ib_units"] * unit
    ibias = record["bias"]["ibias_ua"] * 1e-6
    blocks = {}
    for name in ("cfta1", "cfta2"):
        cell = view(record, name)
        copies = 1 + len(cell.zc)
        feeders = len(cell.follower_diodes(f_["copies_per_diode"]))
        side = cell.units(code) * unit
        branches = len(cell.outputs) + sum(len(cell.nmos_diodes(s)) for s in "ab")
        blocks[f"{name} bias lines"] = ibias + 3 * unit
        floor = f_.get("floor_units", 0) * unit
        blocks[f"{name} follower"] = ib + amp_tail_units(record, code) * unit + floor + (feeders + copies) * ib
        blocks[f"{name} transconductor"] = 2 * side + branches * side
    reference = record["bias"].get("reference")
    if reference:
        blocks["constant-gm reference"] = 2 * ibias
    divider = record["bias"].get("divider")
    if divider:
        blocks["reference cascode gate"] = unit
        string = divider["segments"] * resistance(divider["segment"], corner, folder)
        blocks["vcm and vref divider"] = vdd_of(corner) / string
    return blocks


# ALLOCATION
# The 1 MHz setting takes a different code at each corner, and the supply row holds at every one,
# so the budget is met or missed at the corner whose own code draws the most.

def nearest_code(f0, top, target):
    """The code in 1 to top whose f0 (a function of the code, rising) lies nearest the target in log,
    the lower on a tie, or None when no code reaches it."""
    low, high = 1, top
    if f0(low) >= target:
        return low if math.isclose(f0(low), target) else None
    if f0(high) < target:
        return None
    while high - low > 1:
        middle = (low + high) // 2
        if f0(middle) >= target:
            high = middle
        else:
            low = middle
    return high if abs(math.log(f0(high) / target)) < abs(math.log(f0(low) / target)) else low


def setting_code(record, corner, target=1e6, folder=None):
    """The code of the setting whose predicted f0 lies nearest the target at a corner."""
    return nearest_code(lambda code: response(record, code, corner, folder)["f0_hz"], top_code(record), target)


def worst_supply(totals):
    """The corner with the largest total of a {corner: amps} table, as (corner, amps)."""
    corner = max(totals, key=lambda name: totals[name])
    return corner, totals[corner]


def allocation(record, folder=None):
    """Supply by block at the code of the 1 MHz setting of every corner, and the worst corner."""
    by_corner = {}
    for corner in CORNERS:
        code = setting_code(record, corner, folder=folder)
        if code is None:
            raise PredictError(f"no IS code reaches 1 MHz at {corner} by the predicted f0")
        by_corner[corner] = {"code": code, "blocks": supply(record, code, corner, folder)}
    worst, total = worst_supply({corner: sum(e["blocks"].values()) for corner, e in by_corner.items()})
    return {"corners": by_corner, "worst_corner": worst, "worst_a": total}


def largest_consumers(blocks, count=3):
    """The blocks that draw the most, largest first, as (name, amps) pairs."""
    return sorted(blocks.items(), key=lambda item: (-item[1], item[0]))[:count]


def reference_resistor(record, corner="tt", folder=None):
    """Resistor of a constant-gm core: I R = VGS(diode) - VGS(wide device), both at the bias current.

    The wide device's source sits on the resistor, so its VGS is read at VSB = I R, and its drain
    sits one PMOS VSG below the supply.
    """
    ref = record["bias"]["reference"]
    unit = record["bias"]["unit_n"]
    current = record["bias"]["ibias_ua"] * 1e-6
    units = round(current / unit_current(record))
    one = diode(unit, current / units, corner, folder)
    top = vdd_of(corner) - diode(record["bias"]["unit_p"], current / units, corner, folder).vgs
    drop = 0.0
    for _ in range(20):
        wide = device(unit, current / (units * ref["ratio"]), corner, vds=top - drop, vsb=drop, folder=folder)
        drop = one.vgs - wide.vgs
    return drop / current


def headroom(record, name, code, peak, corner, folder=None):
    """Tail margin and pair drain margin (V over vdsat) at the output peak, worse sign."""
    cell = view(record, name)
    lv = levels(record, corner, cell.units(code), folder)
    transfer = unit_transfer(record, corner, lv.drain, folder)
    per_unit = peak / cell.units(code)
    amplitude = amplitude_for(transfer, per_unit)
    inside = np.abs(transfer.vd) <= amplitude
    tail = device(record["bias"]["unit_n"], unit_current(record), corner, vds=0.3, folder=folder)
    source_low = float(np.min(transfer.source_low[inside]))
    pair = record["transconductor"]["pair"]
    finger = float(np.max(transfer.current[inside])) / pair["fingers_per_side"]
    top = device(pair, finger, corner, vds=lv.drain - source_low, vsb=source_low, folder=folder)
    return {"tail_v": source_low - tail.vdsat, "drain_v": lv.drain - source_low - top.vdsat,
            "z_swing_v": amplitude}


# CASCODE WINDOW

@dataclass
class Bound:
    low: float
    high: float
    low_by: str
    high_by: str

    @property
    def room(self):
        return self.high - self.low


def cascode_bounds(record, corner, code, peak, folder=None):
    """The range of vcp and of vcn that keeps every cascoded output in saturation with the margin.

    A PMOS cascode needs vcp + VSG_c - V(drain) >= vdsat_c + margin (vcp low bound), and the
    device under it needs VDD - vcp - VSG_c >= vdsat + margin (vcp high bound). The NMOS side
    mirrors this. z swings by the input peak over Gm1 either side of vref, the other outputs sit
    at vcm, and the BOTA mirrors carry the peak side current. The diode-side cascodes of the
    wide-swing mirrors are left out, as in the headroom rows, because one in triode only moves
    its diode's drain.
    """
    f_ = record["follower"]
    t = record["transconductor"]
    margin = MIN_MARGIN
    unit = unit_current(record)
    ib = f_["ib_units"] * unit
    vdd = vdd_of(corner)
    vref, vcm = record["levels"]["vref"], record["levels"]["vcm"]
    side = max(view(record, n).units(code) for n in ("cfta1", "cfta2")) * unit
    side_peak = side + peak / 2
    swing = peak / min(gm_pair(record, code, corner, folder).values())

    def d(size, current, vds=0.3):
        return device(size, current, corner, vds=vds, folder=folder)

    load = d(t["load_p"], side_peak)
    pmos = [  # name, mirror device, cascode device, highest drain level
        ("MPOC_z", d(f_["mirror_p"], ib), d(f_["mirror_p_cascode"], ib), vref + swing),
        ("MPOC_zc", d(f_["mirror_p"], ib), d(f_["mirror_p_cascode"], ib), vcm),
        ("MIBC", d(record["bias"]["unit_p"], unit), d(record["bias"]["unit_p"], unit), vcm),
        ("MCPC", load, d(t["load_p_cascode"], side_peak), vcm),
    ]
    nmos = [  # name, mirror device, cascode device, lowest drain level
        ("MSNC_z", d(record["bias"]["unit_n"], unit), d(f_["sink_cascode"], ib), vref - swing),
        ("MSNC_zc", d(record["bias"]["unit_n"], unit), d(f_["sink_cascode"], ib), vcm),
        ("MINC", d(f_["input"], ib), d(f_["input_cascode"], ib), vcm),
        ("MNCC", d(t["mirror_n"], side_peak), d(t["mirror_n_cascode"], side_peak), vcm),
    ]
    vcp = window([(drain - c.vgs + c.vdsat + margin, name) for name, m, c, drain in pmos],
                 [(vdd - c.vgs - m.vdsat - margin, name) for name, m, c, drain in pmos])
    vcn = window([(c.vgs + m.vdsat + margin, name) for name, m, c, drain in nmos],
                 [(drain + c.vgs - c.vdsat - margin, name) for name, m, c, drain in nmos])
    return vcp, vcn


def window(lows, highs):
    """The highest of the low bounds and the lowest of the high bounds, each with the device that sets it."""
    low = max(lows, key=lambda entry: entry[0])
    high = min(highs, key=lambda entry: entry[0])
    return Bound(low[0], high[0], low[1], high[1])


def cascode_levels(record, code, peak, corner, folder=None):
    """Each cascode bias level beside its window at the input peak, with the devices at its edges."""
    vcp, vcn = cascode_bounds(record, corner, code, peak, folder)
    unit = unit_current(record)
    found = {}
    for name, bound, key in (("vcp", vcp, "cascode_bias_p"), ("vcn", vcn, "cascode_bias_n")):
        level = diode(record["bias"][key], unit, corner, folder).vgs
        if name == "vcp":
            level = vdd_of(corner) - level
        found[name] = {"level_v": level, "low_v": bound.low, "low_by": bound.low_by, "high_v": bound.high,
                       "high_by": bound.high_by}
    return found


def z1_window(record, corner, folder=None):
    """Top and bottom of the z1 swing before the CF1 z copy clips.

    The copy clips when its mirror device leaves saturation, with its cascode pressed into
    triode above it, so each edge is the two stacked saturation voltages from its rail. A
    cascode in triode inside the window costs output resistance, not current, and is judged
    by the headroom figures instead.
    """
    f_ = record["follower"]
    unit = unit_current(record)
    ib = f_["ib_units"] * unit
    vdd = vdd_of(corner)
    top = [device(f_["mirror_p"], ib, corner, vds=0.2, folder=folder),
           device(f_["mirror_p_cascode"], ib, corner, vds=0.2, folder=folder)]
    bottom = [device(record["bias"]["unit_n"], unit, corner, vds=0.2, folder=folder),
              device(f_["sink_cascode"], ib, corner, vds=0.2, folder=folder)]
    return {"top_v": vdd - sum(d.vdsat for d in top) - MIN_MARGIN,
            "bottom_v": sum(d.vdsat for d in bottom) + MIN_MARGIN}


def vref_window(record, corner, folder=None):
    """Lowest and highest z1 at which both the pair and the CF1 z copy keep their margins.

    The top is the z copy's, from z1_window. The bottom is the lowest z1 that a fully steered
    pair reaches with its tails still MIN_MARGIN over vdsat: the pair's own range below its
    reference, with the reference lowered until the tail margin at that end is used up.
    """
    copy = z1_window(record, corner, folder)
    units = view(record, "cfta1").units(record["transconductor"]["code_1mhz"])
    transfer = unit_transfer(record, corner, levels(record, corner, units, folder).drain, folder)
    tail = device(record["bias"]["unit_n"], unit_current(record), corner, vds=0.3, folder=folder)
    spare = transfer.source_low[0] - tail.vdsat - MIN_MARGIN
    pair_bottom = record["levels"]["vref"] + transfer.vd[0] - spare
    bottom = max(copy["bottom_v"], float(pair_bottom))
    return {"top_v": copy["top_v"], "bottom_v": bottom, "centre_v": (copy["top_v"] + bottom) / 2}


def loop_distortion(record, code, amplitude, corner, folder=None, periods=12, steps=64):
    """THD of the low-pass output for a sine input at f0/10, from the biquad's own equations in time.

    Both transconductors carry the large-signal transfer of their units, so the loop's own
    suppression of their distortion is kept. The z1 window is judged apart (one_percent).
    """
    gms = gm_pair(record, code, corner, folder)
    c1 = total_capacitance(record, "cfta1", code, corner, folder)
    c2 = total_capacitance(record, "cfta2", code, corner, folder)
    units1, units2 = view(record, "cfta1").units(code), view(record, "cfta2").units(code)
    transfer1 = unit_transfer(record, corner, levels(record, corner, units1, folder).drain, folder)
    transfer2 = unit_transfer(record, corner, levels(record, corner, units2, folder).drain, folder)
    f0 = math.sqrt(gms["cfta1"] * gms["cfta2"] / (c1 * c2)) / (2 * math.pi)
    frequency = f0 / 10

    def out(v, units, transfer):
        return units * np.interp(v, transfer.vd, transfer.out, left=transfer.out[0], right=transfer.out[-1])

    dt = 1 / (frequency * steps)
    v1 = v2 = 0.0
    lp = []
    for n in range(periods * steps):
        # midpoint steps: the loop poles sit ten times above the signal, far inside the step's range
        def slopes(v1_, v2_, t_):
            drive = amplitude * math.sin(2 * math.pi * frequency * t_)
            return out(v2_, units2, transfer2) / c1, (drive - out(v1_, units1, transfer1) - out(v2_, units2, transfer2)) / c2
        k1 = slopes(v1, v2, n * dt)
        k2 = slopes(v1 + k1[0] * dt / 2, v2 + k1[1] * dt / 2, (n + 0.5) * dt)
        v1 = v1 + k2[0] * dt
        v2 = v2 + k2[1] * dt
        lp.append(out(v1, units1, transfer1))
    last = np.array(lp[-4 * steps:])
    spectrum = np.abs(np.fft.rfft(last)) / len(last) * 2
    return math.sqrt(float(np.sum(spectrum[8:48:4] ** 2))) / spectrum[4]


def one_percent(record, code, corner, folder=None):
    """Low-pass input (A peak) at 1 % THD from the loop in time, and the z1 window's own bound."""
    cell = view(record, "cfta1")
    units = cell.units(code)
    lv, unit = cell_unit(record, "cfta1", code, corner, folder)
    transfer = unit_transfer(record, corner, lv.drain, folder)
    ceiling = units * float(np.max(transfer.out)) * 0.999
    if loop_distortion(record, code, ceiling, corner, folder) < THD_LIMIT:
        level = ceiling
    else:
        level = brentq(lambda a: loop_distortion(record, code, a, corner, folder) - THD_LIMIT, ceiling * 0.05,
                       ceiling, xtol=ceiling * 1e-3)
    window = z1_window(record, corner, folder)
    vref = record["levels"]["vref"]
    room = min(window["top_v"] - vref, vref - window["bottom_v"])
    gm1 = transconductance(unit, units)
    window_level = gm1 * max(room, 0.0)
    return {"loop_a": level, "window_a": window_level, "level_a": min(level, window_level),
            "open_loop_a": units * linear_level(transfer)}


def lp_thd(record, code, peak, corner, folder=None):
    """Low-pass THD for an input of `peak` at f0/10, from the loop in time."""
    return loop_distortion(record, code, peak, corner, folder)


def largest(shares):
    """The largest consumer of a {name: share} table, as (name, share)."""
    return max(shares.items(), key=lambda item: item[1])


def worst_level(levels):
    """The corner with the lowest 1 % level, as (corner, level in A)."""
    corner = min(levels, key=lambda name: levels[name]["level_a"])
    return corner, levels[corner]["level_a"]


def predict(record, folder=None):
    """Every prediction of the record, as a dict of figures with their units in the names."""
    cells.check_record(record)
    code = record["transconductor"]["code_1mhz"]
    top = top_code(record)
    peak = record["targets"]["input_peak_a"]
    result = {"code_1mhz": code, "corners": {}}
    for corner in CORNERS:
        entry = {}
        for label, c in (("lowest", 1), ("1mhz", code), ("highest", top)):
            figures = response(record, c, corner, folder)
            entry[f"gm1_{label}_us"] = figures["gm1_s"] * 1e6
            entry[f"gm2_{label}_us"] = figures["gm2_s"] * 1e6
            entry[f"f0_{label}_mhz"] = figures["f0_hz"] / 1e6
            if label == "1mhz":
                entry["q"] = figures["q"]
                entry["bw_mhz"] = figures["bw_hz"] / 1e6
                entry["c1_pf"] = figures["c1_f"] * 1e12
                entry["c2_pf"] = figures["c2_f"] * 1e12
        entry["loop_phase_deg"] = loop_phase(record, [view(record, n) for n in ("cfta1", "cfta2")], code, corner,
                                             folder=folder)
        entry["idd_ua"] = round(sum(supply(record, code, corner, folder).values()) * 1e6, 2)
        result["corners"][corner] = entry

    tt = response(record, code, "tt", folder)
    band = noise(record, code, tt["c1_f"], tt["c2_f"], tt["f0_hz"], folder=folder)
    level = {corner: one_percent(record, code, corner, folder) for corner in ("tt", "ss", "ss_cold")}
    result["noise"] = {"rms_na": band["rms_a"] * 1e9, "band_mhz": [v / 1e6 for v in band["band_hz"]],
                       "shares": band["shares"]}
    result["noise_no_body_na"] = noise(record, code, tt["c1_f"], tt["c2_f"], tt["f0_hz"], folder=folder,
                                       with_body=False)["rms_a"] * 1e9
    result["one_percent"] = {corner: {k: v * 1e6 for k, v in value.items()} for corner, value in level.items()}
    worst_corner, worst = worst_level(level)
    result["one_percent_ua"] = worst * 1e6
    result["one_percent_corner"] = worst_corner
    result["dr_db"] = 20 * math.log10(worst / math.sqrt(2) / band["rms_a"])
    result["lp_thd_db"] = {corner: 20 * math.log10(lp_thd(record, code, peak, corner, folder))
                           for corner in ("tt", "ss", "ff")}
    result["supply_ua"] = {name: value * 1e6 for name, value in supply(record, code, folder=folder).items()}
    result["idd_ua"] = round(sum(result["supply_ua"].values()), 2)
    shares = allocation(record, folder)
    result["allocation"] = {corner: {"code": e["code"], "blocks_ua": {n: v * 1e6 for n, v in e["blocks"].items()}}
                            for corner, e in shares["corners"].items()}
    result["worst_supply_corner"] = shares["worst_corner"]
    result["worst_supply_ua"] = shares["worst_a"] * 1e6
    result["headroom"] = {corner: {name: headroom(record, name, code, peak, corner, folder) for name in ("cfta1", "cfta2")}
                          for corner in HEADROOM_CORNERS}
    result["cascodes"] = {corner: cascode_levels(record, code, peak, corner, folder) for corner in HEADROOM_CORNERS}
    return result


# REPORT

def text_report(result, source):
    lines = [f"predictions of {source}", ""]
    code = result["code_1mhz"]
    lines.append(f"{'corner':8}{'Gm1 code 1':>12}{f'Gm1 code {code}':>13}{'Gm1 code 31':>13}"
                 f"{'f0 code 1':>11}{f'f0 code {code}':>12}{'f0 code 31':>12}{'Q':>7}{'BW':>9}{'loop phase':>12}")
    for corner, e in result["corners"].items():
        lines.append(f"{corner:8}{e['gm1_lowest_us']:9.2f} uS{e['gm1_1mhz_us']:10.2f} uS{e['gm1_highest_us']:10.2f} uS"
                     f"{e['f0_lowest_mhz']:7.3f} MHz{e['f0_1mhz_mhz']:8.3f} MHz{e['f0_highest_mhz']:8.3f} MHz"
                     f"{e['q']:7.3f}{e['bw_mhz']:5.3f} MHz{e['loop_phase_deg']:8.2f} deg")
    lines.append("Gm2 equals Gm1 over k at every code; C1 and C2 with the pair gates at z: "
                 + ", ".join(f"{c} {e['c1_pf']:.3f} / {e['c2_pf']:.3f} pF" for c, e in result["corners"].items()))
    n = result["noise"]
    lines += ["", f"input noise, {n['band_mhz'][0]:.3f} to {n['band_mhz'][1]:.3f} MHz at tt: {n['rms_na']:.2f} nA rms "
                  f"({result['noise_no_body_na']:.2f} nA rms without the res_xhigh_po body, which ngspice leaves out)"]
    for name, share in sorted(n["shares"].items(), key=lambda item: -item[1]):
        lines.append(f"  {100 * share:5.1f} %  {name}")
    lines.append("")
    for corner, level in result["one_percent"].items():
        lines.append(f"1 % THD low-pass input at {corner}: {level['level_a']:.2f} uA peak (loop {level['loop_a']:.2f} uA, "
                     f"z1 window {level['window_a']:.2f} uA, open loop {level['open_loop_a']:.2f} uA)")
    lines.append(f"dynamic range estimate: {result['dr_db']:.1f} dB (worst 1 % level {result['one_percent_ua']:.2f} uA peak, "
                 f"at {result['one_percent_corner']})")
    name, share = largest(n["shares"])
    lines.append(f"largest noise group: {name}, {100 * share:.1f} %")
    lines.append("low-pass THD at the input peak, f0/10: "
                 + ", ".join(f"{c} {v:.1f} dB" for c, v in result["lp_thd_db"].items()))
    lines += ["", f"supply at code {code}, tt: {result['idd_ua']:.1f} uA"]
    for name, value in result["supply_ua"].items():
        lines.append(f"  {value:7.2f} uA  {name}")
    allocated = result["allocation"]
    heads = [f"{corner}, code {entry['code']}" for corner, entry in allocated.items()]
    lines += ["", "supply by block at the 1 MHz setting of each corner (uA)",
              f"  {'block':28}" + "".join(f"{head:>16}" for head in heads)]
    names = list(next(iter(allocated.values()))["blocks_ua"])
    for name in names:
        lines.append(f"  {name:28}" + "".join(f"{e['blocks_ua'][name]:16.2f}" for e in allocated.values()))
    lines.append(f"  {'total':28}" + "".join(f"{sum(e['blocks_ua'].values()):16.2f}" for e in allocated.values()))
    lines.append(f"worst corner for the supply: {result['worst_supply_corner']}, "
                 f"{result['worst_supply_ua']:.1f} uA")
    lines.append("")
    for corner, entry in result["headroom"].items():
        for name, h in entry.items():
            lines.append(f"headroom at the input peak, {name}, {corner}: tail {h['tail_v'] * 1e3:.0f} mV, "
                         f"pair drain {h['drain_v'] * 1e3:.0f} mV over vdsat, z swing {h['z_swing_v'] * 1e3:.0f} mV")
    for corner, entry in result["cascodes"].items():
        for name, c in entry.items():
            lines.append(f"{name} at {corner}: {c['level_v']:.3f} V in a window of {c['low_v']:.3f} V ({c['low_by']}) "
                         f"to {c['high_v']:.3f} V ({c['high_by']}) for 50 mV over vdsat at the input peak")
    return "\n".join(lines)


def main(argv=None):
    top = argparse.ArgumentParser(prog="ophel-sizer predict", description="predictions of a sizing record")
    top.add_argument("record", type=Path)
    top.add_argument("--json", type=Path, help="also write the figures here")
    top.add_argument("--folder", type=Path, default=tables.FOLDER, help="device tables")
    args = top.parse_args(argv)
    try:
        record, source = cells.load_record(args.record)
        for key in ("targets", "capacitors"):
            if key not in record:
                raise PredictError(f"{source}: no {key} section; write the record with ophel-sizer size")
        result = predict(record, args.folder)
    except (PredictError, cells.RecordError, lookup.LookUpError, tables.TableError, equations.EquationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text_report(result, source))
    if args.json:
        args.json.parent.mkdir(parents=True, exist_ok=True)
        args.json.write_text(json.dumps(dict(result, commit=tables.commit(tables.DESIGN), record=str(args.record)), indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
