"""Sizing of the biquad from f0, Q, the tuning range, a current budget and the input level."""

import argparse
import copy
import json
import math
import shlex
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np
import sympy

from ophel_sizer import cells, equations, lookup, predict, tables

ROOT = Path(__file__).resolve().parents[2]
RECORD = ROOT / "specs" / "biquad.json"

# DESIGN CHOICES
MODULATION = 0.36  # input peak over the 1 MHz code's IS, class A
CODE_TARGET = 8  # the 1 MHz setting at tt
RANGE_MARGIN = 1.1  # on both ends of the tuning range
GRID_UA = 0.025  # unit current step
THD_TARGET_DB = -46.0  # at the input peak, below the specification's -40 dB
PAIR_LENGTHS = (1.0, 1.5, 2.0)  # a longer pair widens the cell, whose width its rows of ABBA units set
PAIR_GATE_SHARE = 0.02  # pair gates on z over C, so that f0 and Q do not follow their bias
DEGENERATION = (2.0, 80.0)  # um, the res_xhigh_po_0p35 lengths searched
MIRROR_LENGTHS = (0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0)
MIRROR_ASPECT = 4  # W/L of the NMOS mirrors, so they keep their gain at the peak side current
PHASE_BUDGET_DEG = 8.0  # around the loop at ss, 1 MHz setting
NOISE_SETTLED = 1.10  # past the knee, a longer mirror buys less than this for its larger gate area
CASCODE_SIZES = {"pfet_01v8_lvt": [(w, l) for w in (0.42, 0.84, 1.5) for l in (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)],
                 "nfet_01v8": [(w, l) for w in (0.42, 0.84) for l in (1.0, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0)]}
PLATE_MAX_UM = 30.0  # side of one MIM plate
C_RANGE = (0.5e-12, 50e-12)  # below, the pair gates are over a fifth of C; above, one MIM takes half the area limit
PLATE_GRID_UM = 0.01
REFERENCE_RATIO = 4
DIVIDER_SEGMENTS = 16  # equal res_xhigh_po_0p35 segments from vdd to vss, tapped for vcm and vref
DIVIDER_CURRENT = 0.5e-6  # A at tt
LEVEL_CORNER = "ss_cold"  # vref at the centre of the z1 window here, where the pair's tails bind
HEADROOM_CORNERS = ("ss", "ss_cold")
LEAD_DEG = 10.0  # at the top of the range, against the followers' lag at the codes of the lead bit

# Devices that no step of this part sizes. The follower and its compensation are held by the
# follower loop rows of the cfta bench, and the logic by the kit's minimum sizes for switches.
FIXED = {
    "levels": {"vcm": 0.9, "vref": 1.0, "cin_max_pf": 0.5},
    "ports": {"vdd": "inout", "vss": "inout", "ibias": "in", "vcm": "in", "vref": "in", "f": "in", "z": "out",
              "is_code": "in"},
    "ibias_units": 4,
    "unit_n": {"model": "nfet_01v8", "w": 2.0, "l": 2.0},
    "unit_p": {"model": "pfet_01v8_lvt", "w": 1.5, "l": 1.0},
    "follower": {
        "ib_units": 4,
        "input": {"model": "nfet_01v8", "w": 2.0, "l": 1.0},
        "input_cascode": {"model": "nfet_01v8", "w": 2.0, "l": 0.5},
        "mirror_p": {"model": "pfet_01v8_lvt", "w": 6.0, "l": 0.5},
        "mirror_p_cascode": {"model": "pfet_01v8_lvt", "w": 6.0, "l": 0.5},
        "sink_cascode": {"model": "nfet_01v8", "w": 2.0, "l": 0.5},
        "copies_per_diode": 2,
        # One more tail unit for every two code units, on the tail gates of the code's groups, so
        # that the loop's bandwidth and slew rate follow f0. With the fixed tail alone the
        # followers slewed at the top codes, and the biquad powered up into a relaxation cycle.
        "amp": {"tail_units": 4, "code_tail_units": [0, 1, 2, 4, 8],
                "pair": {"model": "nfet_01v8_lvt", "w": 4.0, "l": 0.5},
                "load": {"model": "pfet_01v8_lvt", "w": 4.0, "l": 0.5}},
        "compensation": {"cc": {"model": "nfet_01v8", "w": 10.0, "l": 6.0, "count": 6},
                         "cf": {"model": "nfet_01v8", "w": 2.0, "l": 6.0},
                         # 16 kohm of res_high_po: the kit's res_xhigh_po body model turns negative
                         # above about 7 V per um of length, and a supply dip drove the short one there
                         "rz": {"model": "res_high_po_0p35", "l": 15.12}},
        # one bias unit into the replica stack of the amplifier output's floor, over four input
        # devices in parallel, so the floor lies at the gate voltage of a quarter unit
        "floor_units": 1,
        "floor_diodes": 4,
        # sources what the x outputs pull out of f beyond IB, up to two full side currents at code 31
        "clamp": {"device": {"model": "nfet_01v8_lvt", "w": 4.0, "l": 0.5},
                  "mirror_p": {"model": "pfet_01v8_lvt", "w": 4.0, "l": 0.5},
                  "mirror_n": {"model": "nfet_01v8", "w": 4.0, "l": 1.0}},
    },
    "transconductor": {
        "groups": [1, 2, 4, 8, 16],
        "pair": {"model": "nfet_01v8_lvt", "w": 0.42, "fingers_per_side": 2},
        "load_p": {"model": "pfet_01v8_lvt", "w": 8.0, "l": 0.5},
        "load_p_cascode": {"model": "pfet_01v8_lvt", "w": 8.0, "l": 0.5},
        "units_per_pair_row": 8,
        "units_per_tail_row": 16,
    },
    # Resistor under the MIM plates, in circuit at the codes of the top bit, and the switch that
    # shorts it below them (88 ohm at tt, against 1.47 kohm). At L 0.15 um the kit's ff model gave
    # this switch, at vds = 0 and -40 C, a channel noise of nan in the noise bench; at L 0.18 um it
    # is finite at tt, ss and ff and at the crossings.
    "lead": {"switch": {"model": "nfet_01v8", "w": 10.0, "l": 0.18}, "bit": 4},
    "logic": {"n": {"model": "nfet_01v8", "w": 0.84, "l": 0.15}, "p": {"model": "pfet_01v8_lvt", "w": 1.68, "l": 0.35},
              "park_n": {"model": "nfet_01v8", "w": 2.0, "l": 0.15},
              "park_p": {"model": "pfet_01v8_lvt", "w": 2.0, "l": 0.35}},
    # start-up of the constant-gm core: a weak pull-up, a sense device on the NMOS diode and two
    # injectors, one into the core and one that pulls the PMOS cascode gate down
    "startup": {"pullup": {"model": "pfet_01v8", "w": 0.42, "l": 20.0, "count": 4},
                "sense": {"model": "nfet_01v8", "w": 2.0, "l": 1.0},
                "inject": {"model": "nfet_01v8", "w": 0.42, "l": 1.0}},
    "decoupling": {"cap": {"model": "nfet_01v8", "w": 10.0, "l": 10.0, "count": 5}},  # on vcm and on vref
    "cells": {
        "cfta1": {"about": "lossless integrator", "zc": [],
                  "outputs": [["xn", "-"], ["xp_lp", "+"], ["xp_br", "+"], ["xp_ap", "+"]]},
        "cfta2": {"about": "lossy integrator", "zc": ["zc_hp", "zc_br", "zc_ap"],
                  "outputs": [["xp", "+"], ["xn", "-"], ["xp_bp", "+"], ["xn_ap", "-"]]},
    },
}


# the sized values before their steps run: the hand first cut's
START = {"pair_l": 2.0, "degeneration_l": 14.7,
         "cascode_bias_n": {"model": "nfet_01v8", "w": 0.42, "l": 12.0},
         "cascode_bias_p": {"model": "pfet_01v8_lvt", "w": 0.42, "l": 4.0},
         "mirror_n": {"model": "nfet_01v8", "w": 8.0, "l": 2.0},
         "mirror_n_cascode": {"model": "nfet_01v8", "w": 8.0, "l": 0.5}}


class SizingError(ValueError):
    pass


@dataclass
class Targets:
    f0_hz: float
    q: float
    range_hz: tuple
    idd_a: float
    input_peak_a: float
    k: int = 1

    def check(self):
        if not (math.isfinite(self.f0_hz) and self.f0_hz > 0):
            raise SizingError(f"f0 = {self.f0_hz!r} Hz is not a positive frequency")
        if not (math.isfinite(self.q) and self.q > 0):
            raise SizingError(f"Q = {self.q!r} must be a positive number")
        low, high = self.range_hz
        if not (0 < low < self.f0_hz < high):
            raise SizingError(f"the tuning range {low:g} to {high:g} Hz must hold f0 = {self.f0_hz:g} Hz")
        if not (self.idd_a > 0 and self.input_peak_a > 0):
            raise SizingError("the current budget and the input peak must be positive")
        if not (isinstance(self.k, int) and self.k >= 1):
            raise SizingError(f"k = {self.k!r} must be a whole number of 1 or more")

    def as_record(self):
        return {"f0_hz": self.f0_hz, "q": self.q, "range_hz": list(self.range_hz), "idd_a": self.idd_a,
                "input_peak_a": self.input_peak_a, "k": self.k}


@dataclass
class Step:
    name: str
    lines: list = field(default_factory=list)

    def say(self, text):
        self.lines.append(text)


def round_to(value, step):
    return round(round(value / step) * step, 6)


# CURRENT AND CODE

def class_a_current(input_peak):
    """IS of a cell of scale 1 at the 1 MHz code: the input peak at MODULATION of it. A low-pass
    scale k gives BOTA1 k times the units, so its signal range grows by k."""
    return input_peak / MODULATION


def unit_current(tail_is, code):
    """Unit tail current of one side, IS / (2 code), on the layout's current grid."""
    return round_to(tail_is / (2 * code) * 1e6, GRID_UA) * 1e-6


def code_order(top):
    """IS codes from the one nearest CODE_TARGET outwards."""
    return sorted(range(1, top + 1), key=lambda c: (abs(c - CODE_TARGET), c))


def covers(f0, code, top, ratios, range_hz, margin=RANGE_MARGIN):
    """f0 of code 1 at the fastest corner and of the top code at the slowest, against the range."""
    low, high = range_hz
    slowest = min(ratios.values())
    fastest = max(ratios.values())
    return top * f0 / code * slowest >= high * margin and f0 / code * fastest <= low / margin


# EQUATIONS

@lru_cache(maxsize=1)
def capacitor_solution():
    """C1 and C2 in terms of Gm1, Gm2, w0 and Q, solved once from the analysis of the biquad netlist."""
    analysis = equations.analyse()
    block = analysis.block
    c1, c2 = block.symbols["c1"], block.symbols["c2"]
    w0, q = sympy.symbols("w0 q", positive=True)
    solutions = sympy.solve([sympy.Eq(analysis.w0, w0), sympy.Eq(analysis.q, q)], [c1, c2], dict=True)
    if len(solutions) != 1:
        raise SizingError(f"the equations give {len(solutions)} solutions for C1 and C2, not one")
    gm1, gm2 = block.symbols["gm1"], block.symbols["gm2"]
    return sympy.lambdify([gm1, gm2, w0, q], [solutions[0][c1], solutions[0][c2]])


def capacitors(gm1, gm2, f0, q):
    """C1 and C2 from the analysis of the biquad netlist: w0 and Q solved for the two capacitors."""
    c1, c2 = (float(value) for value in capacitor_solution()(gm1, gm2, 2 * math.pi * f0, q))
    if not (c1 > 0 and c2 > 0 and math.isfinite(c1) and math.isfinite(c2)):
        raise SizingError(f"the equations give no positive C1 and C2 for f0 = {f0:g} Hz, Q = {q:g}")
    return c1, c2


def plates(capacitance, corner="tt", folder=None):
    """Square MIM plates of at most PLATE_MAX_UM a side: the count, then the side on the grid."""
    mim = predict.passives(corner, folder)["cap_mim_m3_1"]
    largest = mim["f_per_um2"] * (PLATE_MAX_UM + mim["edge_um"]) ** 2
    count = max(1, math.ceil(capacitance / largest))
    side = math.sqrt(capacitance / count / mim["f_per_um2"]) - mim["edge_um"]
    return {"side_um": round_to(side, PLATE_GRID_UM), "count": count}


# RECORD

def assemble(targets, choices):
    """A sizing record from the fixed devices and the sized values."""
    fixed = copy.deepcopy(FIXED)
    unit_ua = choices["unit_ua"]
    record = {
        "status": "generated by ophel-sizer size (src/ophel_sizer/sizing.py); do not edit, size again",
        "generator": {"tool": "ophel-sizer size", "command": choices.get("command") or "ophel-sizer size"},
        "targets": targets.as_record(),
        "levels": fixed["levels"],
        "ports": fixed["ports"],
        "bias": {
            "ibias_ua": round(fixed["ibias_units"] * unit_ua, 6),
            "unit_n": dict(fixed["unit_n"], current_ua=unit_ua),
            "unit_p": dict(fixed["unit_p"], current_ua=unit_ua),
            "cascode_bias_n": choices["cascode_bias_n"],
            "cascode_bias_p": choices["cascode_bias_p"],
            "reference": {"ratio": REFERENCE_RATIO,
                          "resistor": {"model": "res_high_po_0p35", "l": choices.get("reference_l", 10.0)}},
        },
        "follower": fixed["follower"],
        "transconductor": dict(fixed["transconductor"], code_1mhz=choices["code"],
                               pair=dict(fixed["transconductor"]["pair"], l=choices["pair_l"]),
                               degeneration={"model": "res_xhigh_po_0p35", "l": choices["degeneration_l"]},
                               mirror_n=choices["mirror_n"], mirror_n_cascode=choices["mirror_n_cascode"]),
        "logic": fixed["logic"],
        "cells": fixed["cells"],
    }
    if "divider" in choices:
        record["bias"]["startup"] = fixed["startup"]
        record["bias"]["divider"] = choices["divider"]
        record["bias"]["decoupling"] = fixed["decoupling"]
    if "capacitors" in choices:
        record["capacitors"] = choices["capacitors"]
    record["cells"]["cfta1"]["scale"] = targets.k
    record["cells"]["cfta2"]["scale"] = 1
    # key order of the transconductor table as the cells read it
    record["transconductor"] = {key: record["transconductor"][key] for key in
                                ("groups", "code_1mhz", "pair", "degeneration", "load_p", "load_p_cascode", "mirror_n",
                                 "mirror_n_cascode", "units_per_pair_row", "units_per_tail_row")}
    return record


# STEPS

def provisional(record, targets, code, folder=None):
    """The record with C1 and C2 from the equations at its present Gm, before the capacitor step."""
    gms = predict.gm_pair(record, code, "tt", folder)
    c1, c2 = capacitors(gms["cfta1"], gms["cfta2"], targets.f0_hz, targets.q)
    record = copy.deepcopy(record)
    record["capacitors"] = {"c1": c1, "c2": c2, "c1_plates": plates(c1, "tt", folder),
                            "c2_plates": plates(c2, "tt", folder)}
    return record


def mirror_step(record, targets, code, c_guess, folder, step):
    # c_guess: C1 and C2 before the mirrors are known
    """NMOS mirror L from the flicker tables within the loop-phase budget, W at MIRROR_ASPECT times L."""
    results = []
    for l in MIRROR_LENGTHS:
        trial = copy.deepcopy(record)
        size = {"model": "nfet_01v8", "w": round_to(MIRROR_ASPECT * l, 0.005), "l": l}
        trial["transconductor"]["mirror_n"] = size
        trial["transconductor"]["mirror_n_cascode"] = dict(size, l=0.5)
        cells_ = [predict.view(trial, n) for n in ("cfta1", "cfta2")]
        phase = predict.loop_phase(trial, cells_, code, "ss", targets.f0_hz, folder)
        if phase > PHASE_BUDGET_DEG:
            step.say(f"L {l:g} um: loop phase {phase:.2f} deg at ss, over the {PHASE_BUDGET_DEG:g} deg budget")
            continue
        rms = predict.noise(trial, code, *c_guess, targets.f0_hz, folder=folder)["rms_a"]
        results.append((l, size, phase, rms))
        step.say(f"L {l:g} um, W {size['w']:g} um: loop phase {phase:.2f} deg at ss, input noise {rms * 1e9:.2f} nA rms")
    if not results:
        raise SizingError("no NMOS mirror length keeps the loop phase within its budget")
    chosen, best = settled(results)
    step.say(f"chosen L {chosen[0]:g} um, the shortest within {100 * (NOISE_SETTLED - 1):.0f} % of the lowest noise "
             f"({best * 1e9:.2f} nA rms)")
    return chosen[1], dict(chosen[1], l=0.5)


def settled(results):
    """The shortest length whose noise is within NOISE_SETTLED of the lowest: (entry, lowest noise).
    Each entry is (L, size, loop phase, noise), in any order."""
    best = min(entry[3] for entry in results)
    return min((entry for entry in results if entry[3] <= best * NOISE_SETTLED), key=lambda entry: entry[0]), best


def cascode_margin(record, kind, size, code, peak, folder=None):
    """Least distance (V) from a bias diode's level to the nearer edge of its window, over the corners."""
    key = "cascode_bias_p" if kind == "p" else "cascode_bias_n"
    trial = copy.deepcopy(record)
    trial["bias"][key] = size
    worst = math.inf
    for corner in HEADROOM_CORNERS + ("tt", "ff"):
        vcp, vcn = predict.cascode_bounds(trial, corner, code, peak, folder)
        bound = vcp if kind == "p" else vcn
        diode = predict.diode(size, predict.unit_current(trial), corner, folder)
        level = predict.vdd_of(corner) - diode.vgs if kind == "p" else diode.vgs
        worst = min(worst, level - bound.low, bound.high - level)
    return worst


def best_cascode(record, kind, code, peak, folder=None):
    model = "pfet_01v8_lvt" if kind == "p" else "nfet_01v8"
    found = []
    for w, l in CASCODE_SIZES[model]:
        size = {"model": model, "w": w, "l": l}
        found.append((cascode_margin(record, kind, size, code, peak, folder), size))
    return max(found, key=lambda entry: entry[0])


def cascode_step(record, code, peak, folder, step):
    """Cascode bias diodes placed so that their level sits inside the window at every corner."""
    chosen = {}
    for kind, key in (("p", "cascode_bias_p"), ("n", "cascode_bias_n")):
        worst, size = best_cascode(record, kind, code, peak, folder)
        step.say(f"{key}: W {size['w']:g} um, L {size['l']:g} um, leaves {worst * 1e3:.0f} mV to the nearer "
                 f"edge of the v{'cp' if kind == 'p' else 'cn'} window at the worst corner")
        if worst < 0:
            step.say(f"{key}: no drawn size keeps every cascode saturated with its margin at every corner; "
                     f"the best misses by {-worst * 1e3:.0f} mV")
        chosen[key] = size
    return chosen["cascode_bias_n"], chosen["cascode_bias_p"]


def degeneration_step(record, targets, code, folder, step):
    """The longest degeneration resistor whose Gm1 still carries the 1 % level inside the z1 window
    at ss and ss cold, with the tail keeping its margin at the input peak and the cascode bias a
    level that keeps every cascode saturated at the peak swing of z."""
    def trial_of(l):
        trial = copy.deepcopy(record)
        trial["transconductor"]["degeneration"]["l"] = l
        return provisional(trial, targets, code, folder)

    # a longer resistor may not squeeze the cascode window below what the shortest one leaves
    floors = {kind: min(0.0, best_cascode(trial_of(DEGENERATION[0]), kind, code, targets.input_peak_a, folder)[0])
              for kind in "pn"}

    def fits(l):
        trial = copy.deepcopy(record)
        trial["transconductor"]["degeneration"]["l"] = l
        trial = provisional(trial, targets, code, folder)
        for corner in HEADROOM_CORNERS:
            level = predict.one_percent(trial, code, corner, folder)
            if level["window_a"] < level["loop_a"]:
                return False
            for name in ("cfta1", "cfta2"):
                head = predict.headroom(trial, name, code, targets.input_peak_a, corner, folder)
                if head["tail_v"] < predict.MIN_MARGIN or head["drain_v"] < predict.MIN_MARGIN:
                    return False
        # a larger z swing must still leave a place for the cascode bias
        return all(best_cascode(trial, kind, code, targets.input_peak_a, folder)[0] >= floors[kind] - 1e-4
                   for kind in "pn")

    low, high = DEGENERATION
    if not fits(low):
        raise SizingError(f"even a {low:g} um degeneration resistor leaves the 1 % swing outside the z1 window "
                          "or the tail without its margin")
    if fits(high):
        return high
    while high - low > 0.5:
        middle = round_to((low + high) / 2, PLATE_GRID_UM)
        if fits(middle):
            low = middle
        else:
            high = middle
    step.say(f"degeneration res_xhigh_po_0p35 L {low:g} um: the longest that keeps the 1 % swing of z1 inside "
             f"its window at {' and '.join(HEADROOM_CORNERS)}")
    return low


def pair_step(record, targets, code, folder, step):
    """The longest pair L, at the kit's smallest finger width, whose gates stay a small share of C
    and whose tail keeps its margin; the degeneration follows for each L."""
    for l in sorted(PAIR_LENGTHS, reverse=True):
        trial = copy.deepcopy(record)
        trial["transconductor"]["pair"]["l"] = l
        try:
            r_l = degeneration_step(trial, targets, code, folder, Step("degeneration"))
        except SizingError as error:
            step.say(f"pair L {l:g} um: {error}")
            continue
        trial["transconductor"]["degeneration"]["l"] = r_l
        trial = provisional(trial, targets, code, folder)
        share = max(predict.z_parasitic(trial, predict.view(trial, name), code,
                                        predict.cell_unit(trial, name, code, "tt", folder)[1], "tt", folder)
                    / trial["capacitors"][f"c{name[-1]}"] for name in ("cfta1", "cfta2"))
        unit = predict.cell_unit(trial, "cfta2", code, "tt", folder)[1]
        if share > PAIR_GATE_SHARE:
            step.say(f"pair L {l:g} um: its gates are {100 * share:.1f} % of C, over {100 * PAIR_GATE_SHARE:g} %")
            continue
        step.say(f"pair nfet_01v8_lvt L {l:g} um, gm/ID {unit.side.gm / unit.side.current:.1f} /V, "
                 f"gates {100 * share:.1f} % of C, degeneration L {r_l:g} um ({unit.r / 1e3:.1f} kohm, "
                 f"(gm + gmbs) R / 2 = {unit.x:.2f})")
        return l, r_l
    raise SizingError("no pair length meets the headroom, window and gate-share conditions")


def reference_step(record, folder, step):
    """res_high_po_0p35 of a constant-gm core at the bias current, on the resistor grid."""
    ohms = predict.reference_resistor(record, "tt", folder)
    resistor = predict.passives("tt", folder)["res_high_po_0p35"]
    l = round_to((ohms - resistor["end_ohm"]) / resistor["ohm_per_um"], 0.01)
    step.say(f"constant-gm core, ratio {REFERENCE_RATIO}: R = {ohms / 1e3:.1f} kohm, res_high_po_0p35 L {l:g} um")
    return l


def divider_step(record, folder, step):
    """Taps of one resistor string for vcm and vref, and the length of its segments.

    Both levels are fractions of the supply. vcm is the record's level at the lowest supply of
    the corners, where the follower's headroom binds, and vref is the centre of the z1 window at
    LEVEL_CORNER.
    """
    segments = DIVIDER_SEGMENTS
    low = tables.corner(LEVEL_CORNER).vdd
    centre = predict.vref_window(record, LEVEL_CORNER, folder)["centre_v"]
    vcm_tap = round(segments * record["levels"]["vcm"] / low)
    vref_tap = round(segments * centre / low)
    if vref_tap <= vcm_tap:
        raise SizingError(f"vref ({centre:.3f} V) and vcm ({record['levels']['vcm']:g} V) fall on one tap of "
                          f"{segments} segments")
    resistor = predict.passives("tt", folder)["res_xhigh_po_0p35"]
    ohms = tables.corner("tt").vdd / DIVIDER_CURRENT / segments
    l = round_to((ohms - resistor["end_ohm"]) / resistor["ohm_per_um"], 0.01)
    step.say(f"z1 window at {LEVEL_CORNER}: centre {centre:.3f} V, so vref tap {vref_tap} of {segments} "
             f"({vref_tap / segments * low:.3f} V at {low:g} V); vcm tap {vcm_tap} "
             f"({vcm_tap / segments * low:.3f} V at {low:g} V)")
    for corner in predict.CORNERS:
        vdd = tables.corner(corner).vdd
        window = predict.vref_window(record, corner, folder)
        step.say(f"{corner}: vref {vref_tap / segments * vdd:.3f} V in a window of {window['bottom_v']:.3f} to "
                 f"{window['top_v']:.3f} V, vcm {vcm_tap / segments * vdd:.3f} V")
    step.say(f"segments res_xhigh_po_0p35 L {l:g} um ({ohms / 1e3:.0f} kohm), {DIVIDER_CURRENT * 1e6:g} uA at tt")
    return {"segment": {"model": "res_xhigh_po_0p35", "l": l}, "segments": segments, "vcm_tap": vcm_tap,
            "vref_tap": vref_tap}


def lead_step(record, targets, folder, step):
    """res_high_po_0p35 under the MIM plates: R C w = tan(LEAD_DEG) at the top of the range, with the
    mean of C1 and C2, and no shorter than the kit draws."""
    top = targets.range_hz[1] * RANGE_MARGIN
    caps = record["capacitors"]
    c = (caps["c1"] + caps["c2"]) / 2
    ohms = math.tan(math.radians(LEAD_DEG)) / (2 * math.pi * top * c)
    resistor = predict.passives("tt", folder)["res_high_po_0p35"]
    least = cells.cellnet.MODELS[cells.PREFIX + "res_high_po_0p35"][2]
    # rounded up to the 0.01 um grid, so that the drawn lead is never less than asked
    l = round(max(least, math.ceil(round((ohms - resistor["end_ohm"]) / resistor["ohm_per_um"] / 0.01, 6)) * 0.01), 2)
    drawn = predict.resistance({"model": "res_high_po_0p35", "l": l}, "tt", folder)
    lead = math.degrees(math.atan(2 * math.pi * top * drawn * c))
    bit = FIXED["lead"]["bit"]
    step.say(f"lead of {LEAD_DEG:g} deg at {top / 1e6:g} MHz on {c * 1e12:.3f} pF: R = {ohms / 1e3:.2f} kohm, "
             f"res_high_po_0p35 L {l:g} um ({drawn / 1e3:.2f} kohm, {lead:.1f} deg), in circuit from code "
             f"{2 ** bit} up")
    return {"resistor": {"model": "res_high_po_0p35", "l": l}, "switch": FIXED["lead"]["switch"], "bit": bit}


def paper_point(f0, is_a, c, folder=None):
    """Feasibility of a plain pair (no degeneration) at IS split over its two sides: the gm/ID it needs
    against the largest gm/ID that the tables give for either NMOS device at any corner."""
    gm = 2 * math.pi * f0 * c
    needed = gm / (is_a / 2)
    largest = 0.0
    for name in tables.table_corners():
        table_ = lookup.table(name, folder)
        for model in ("nfet_01v8", "nfet_01v8_lvt"):
            values = table_.values[model]
            largest = max(largest, float(np.max(values["gm"] / values["id"])))
    return {"gm_s": gm, "gm_id_needed": needed, "gm_id_largest": largest, "feasible": needed <= largest}


def capacitance_check(targets, folder=None):
    """C1 must lie in the drawable range for some degeneration at the 1 MHz code's current; the
    shortest and the longest resistor bound the Gm, so they bound C."""
    unit_ua = unit_current(class_a_current(targets.input_peak_a), CODE_TARGET) * 1e6
    choices = dict(copy.deepcopy(START), unit_ua=unit_ua, code=CODE_TARGET)
    found = []
    for l in DEGENERATION:
        choices["degeneration_l"] = l
        record = assemble(targets, choices)
        gms = predict.gm_pair(record, CODE_TARGET, "tt", folder)
        found.append(capacitors(gms["cfta1"], gms["cfta2"], targets.f0_hz, targets.q))
    low = min(min(pair) for pair in found)
    high = max(max(pair) for pair in found)
    if high < C_RANGE[0] or low > C_RANGE[1]:
        raise SizingError(f"f0 = {targets.f0_hz:g} Hz needs C1 and C2 between {low * 1e12:.3g} and {high * 1e12:.3g} pF, "
                          f"outside the {C_RANGE[0] * 1e12:g} to {C_RANGE[1] * 1e12:g} pF that the tables and the "
                          f"area allow")


def size(targets, folder=None, command=None, log=None):
    """Every step, in order, and the record they give."""
    targets.check()
    capacitance_check(targets, folder)
    log = log or (lambda text: None)
    top = sum(FIXED["transconductor"]["groups"])
    tail_is = class_a_current(targets.input_peak_a)
    steps = []
    for code in code_order(top):
        unit_ua = unit_current(tail_is, code) * 1e6
        if unit_ua <= 0:
            continue
        log(f"code {code}: unit current {unit_ua:g} uA")
        choices = dict(copy.deepcopy(START), unit_ua=unit_ua, code=code, command=command)
        record = provisional(assemble(targets, choices), targets, code, folder)

        cascode = Step("cascode bias")
        choices["cascode_bias_n"], choices["cascode_bias_p"] = cascode_step(record, code, targets.input_peak_a,
                                                                           folder, cascode)
        record = provisional(assemble(targets, choices), targets, code, folder)

        pair = Step("pair and degeneration")
        choices["pair_l"], choices["degeneration_l"] = pair_step(record, targets, code, folder, pair)
        record = provisional(assemble(targets, choices), targets, code, folder)

        gms = predict.gm_pair(record, code, "tt", folder)
        c_guess = capacitors(gms["cfta1"], gms["cfta2"], targets.f0_hz, targets.q)
        mirror = Step("NMOS mirrors")
        choices["mirror_n"], choices["mirror_n_cascode"] = mirror_step(record, targets, code, c_guess, folder, mirror)
        record = provisional(assemble(targets, choices), targets, code, folder)

        # the mirrors move the cascode window, so the bias diodes are placed again
        cascode = Step("cascode bias")
        choices["cascode_bias_n"], choices["cascode_bias_p"] = cascode_step(record, code, targets.input_peak_a,
                                                                           folder, cascode)
        record = provisional(assemble(targets, choices), targets, code, folder)

        caps = Step("capacitors")
        gms = predict.gm_pair(record, code, "tt", folder)
        c1, c2 = capacitors(gms["cfta1"], gms["cfta2"], targets.f0_hz, targets.q)
        found = {}
        for name, total in (("cfta1", c1), ("cfta2", c2)):
            unit = predict.cell_unit(record, name, code, "tt", folder)[1]
            parasitic = predict.z_parasitic(record, predict.view(record, name), code, unit, "tt", folder)
            index = name[-1]
            drawn = plates(total - parasitic, "tt", folder)
            found[f"c{index}"] = float(f"{predict.mim_capacitance(drawn['side_um'], drawn['count'], 'tt', folder):.5g}")
            found[f"c{index}_plates"] = drawn
            caps.say(f"C{index} = {total * 1e12:.3f} pF from the equations, {parasitic * 1e15:.0f} fF of it at z "
                     f"from the pair gates, so {found[f'c{index}'] * 1e12:.4g} pF of MIM in {drawn['count']} plates "
                     f"of {drawn['side_um']:g} um")
        choices["capacitors"] = {key: found[key] for key in ("c1", "c2", "c1_plates", "c2_plates")}
        record = assemble(targets, choices)

        lead = Step("lead resistor")
        choices["capacitors"]["lead"] = lead_step(record, targets, folder, lead)
        record = assemble(targets, choices)

        coverage = Step("tuning range")
        ratios = {}
        for corner in predict.CORNERS:
            ratios[corner] = predict.response(record, code, corner, folder)["f0_hz"] / targets.f0_hz
        tt_f0 = predict.response(record, code, "tt", folder)["f0_hz"]
        ratios = {corner: value * targets.f0_hz / tt_f0 for corner, value in ratios.items()}
        coverage.say("f0 over its tt value: " + ", ".join(f"{c} {v:.3f}" for c, v in ratios.items()))
        if not covers(targets.f0_hz, code, top, ratios, targets.range_hz):
            log(f"code {code}: codes 1 to {top} do not cover the range with margin")
            continue
        coverage.say(f"code {code} at {targets.f0_hz / 1e6:g} MHz: code {top} reaches "
                     f"{top * targets.f0_hz / code * min(ratios.values()) / 1e6:.2f} MHz at the slowest corner, "
                     f"code 1 {targets.f0_hz / code * max(ratios.values()) / 1e6:.3f} MHz at the fastest")

        linearity = Step("linearity")
        for corner in predict.CORNERS:
            thd_db = 20 * math.log10(predict.lp_thd(record, code, targets.input_peak_a, corner, folder))
            linearity.say(f"low-pass THD at {targets.input_peak_a * 1e6:g} uA peak and f0/10, {corner}: {thd_db:.1f} dB")
            if thd_db > THD_TARGET_DB:
                raise SizingError(f"the low-pass THD at the input peak is {thd_db:.1f} dB at {corner}, above the "
                                  f"{THD_TARGET_DB:g} dB that the sizing keeps")

        reference = Step("bias reference")
        choices["reference_l"] = reference_step(record, folder, reference)
        record = assemble(targets, choices)

        references = Step("vcm and vref")
        choices["divider"] = divider_step(record, folder, references)
        record = assemble(targets, choices)

        budget = budget_step(record, targets.idd_a, folder)
        steps = [cascode, pair, mirror, caps, lead, coverage, linearity, reference, references, budget]
        cells.check_record(record)
        return record, steps
    raise SizingError("no IS code covers the tuning range at every corner")


def budget_step(record, idd_a, folder=None):
    """The supply by block at the corner whose 1 MHz setting draws the most, against the budget."""
    budget = Step("supply")
    shares = predict.allocation(record, folder)
    worst = shares["worst_corner"]
    entry = shares["corners"][worst]
    budget.say(f"at the 1 MHz setting of {worst}, code {entry['code']}, the corner whose setting draws the most "
               + "(" + ", ".join(f"{c} code {e['code']} {sum(e['blocks'].values()) * 1e6:.1f} uA"
                                 for c, e in shares["corners"].items()) + ")")
    for name, value in entry["blocks"].items():
        budget.say(f"{name}: {value * 1e6:.2f} uA")
    total = shares["worst_a"]
    budget.say(f"total {total * 1e6:.2f} uA against a budget of {idd_a * 1e6:g} uA")
    if total > idd_a:
        consumers = ", ".join(f"{name} {value * 1e6:.2f} uA" for name, value in
                              predict.largest_consumers(entry["blocks"]))
        budget.say(f"over it by {(total - idd_a) * 1e6:.2f} uA; the largest consumers are {consumers}")
    return budget


# COMMAND LINE

def command_line(args):
    words = ["ophel-sizer", "size", "--f0", f"{args.f0:g}", "--q", f"{args.q:g}", "--range",
             f"{args.range[0]:g}", f"{args.range[1]:g}", "--idd", f"{args.idd:g}", "--input-peak",
             f"{args.input_peak:g}"]
    if args.k != 1:
        words += ["--k", str(args.k)]
    return " ".join(shlex.quote(w) for w in words)


def parser():
    top = argparse.ArgumentParser(prog="ophel-sizer size", description="size the biquad into a sizing record")
    top.add_argument("--f0", type=float, required=True, help="Hz")
    top.add_argument("--q", type=float, required=True)
    top.add_argument("--range", type=float, nargs=2, required=True, metavar=("LOW", "HIGH"), help="Hz")
    top.add_argument("--idd", type=float, required=True, help="A")
    top.add_argument("--input-peak", type=float, required=True, help="A")
    top.add_argument("--k", type=int, default=1, help="low-pass scale, BOTA1 units over BOTA2 units")
    top.add_argument("--tail-is", type=float, help="A: check a fixed design point of a plain pair at this IS first")
    top.add_argument("--capacitance", type=float, help="F: C1 = C2 of that fixed design point")
    top.add_argument("--out", type=Path, default=RECORD)
    top.add_argument("--folder", type=Path, default=tables.FOLDER, help="device tables")
    return top


def run(args):
    if (args.tail_is is None) != (args.capacitance is None):
        raise SizingError("a fixed design point needs both --tail-is and --capacitance")
    if args.tail_is is not None:
        point = paper_point(args.f0, args.tail_is, args.capacitance, folder=args.folder)
        if not point["feasible"]:
            raise SizingError(f"the design point f0 = {args.f0:g} Hz, IS = {args.tail_is * 1e6:g} uA, "
                              f"C = {args.capacitance * 1e12:g} pF is infeasible: Gm = {point['gm_s'] * 1e6:.0f} uS "
                              f"from {args.tail_is * 1e6 / 2:g} uA a side needs gm/ID = {point['gm_id_needed']:.1f} /V, "
                              f"and the tables give at most {point['gm_id_largest']:.1f} /V for either NMOS device")
    targets = Targets(args.f0, args.q, tuple(args.range), args.idd, args.input_peak, args.k)
    record, steps = size(targets, args.folder, command_line(args), log=print)
    for step in steps:
        print(f"{step.name.upper()}")
        for line in step.lines:
            print(f"  {line}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {args.out}")


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        run(args)
    except (SizingError, predict.PredictError, lookup.LookUpError, tables.TableError, cells.RecordError,
            equations.EquationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
