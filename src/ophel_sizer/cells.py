"""Device lists of the ZC-CFTA cells, built from the sizing record."""

import json
import math
import re
import sys
from pathlib import Path

from ophel_sizer import cellnet

PREFIX = "sky130_fd_pr__"
SUPPLY = 1.8  # V, nominal
CODE_BITS = 5
FIXED_PORTS = ("vdd", "vss", "ibias", "vcm", "vref", "f", "z")
NET = re.compile(r"[a-z][a-z0-9_]*")
X_OUTPUT = re.compile(r"x[pn](_[a-z0-9]+)?")  # an output name can never be an inner net of the cell
ZC_OUTPUT = re.compile(r"zc_[a-z0-9]+")


class RecordError(ValueError):
    pass


def code_port(bit):
    return f"is_code[{bit}]"


class Builder:
    def __init__(self, name, source):
        self.name = name
        self.source = source
        self.devices = []
        self.rows = []

    def row(self, name, kind):
        self.rows.append({"name": name, "kind": kind})
        return name

    def mos(self, name, size, d, g, s, row, body=None, dummy=False):
        model = PREFIX + size["model"]
        if body is None:
            body = "vdd" if "pfet" in model else "vss"
        device = {"name": name, "model": model, "w": size["w"], "l": size["l"],
                  "pins": {"d": d, "g": g, "s": s, "b": body}, "row": row}
        if dummy:
            device["dummy"] = True
        self.devices.append(device)

    def res(self, name, size, p, n, row):
        model = PREFIX + size["model"]
        width = cellnet.MODELS[model][1]  # the 0p35 resistors have one width
        self.devices.append({"name": name, "model": model, "w": width, "l": size["l"],
                             "pins": {"p": p, "n": n, "b": "vss"}, "row": row})


def field(record, path, source):
    value = record
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise RecordError(f"{source}: {path}: missing")
        value = value[key]
    return value


# RECORD CHECK
# Every field of the record has a check below, and a field without one is refused, so the
# record holds nothing that the cells, the biquad, the bench levels or the predictions do not read.

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def is_whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def optional(check):
    check.optional = True
    return check


def walk(value, shape, path, problems):
    if callable(shape):
        shape(value, path, problems)
        return
    if not isinstance(value, dict):
        problems.append(f"{path or 'record'}: must be a table of {', '.join(shape)}")
        return
    for key, inner in shape.items():
        where = f"{path}.{key}" if path else key
        if key in value:
            walk(value[key], inner, where, problems)
        elif not getattr(inner, "optional", False):
            problems.append(f"{where}: missing")
    for key in value:
        if key not in shape:
            problems.append(f"{path + '.' if path else ''}{key}: not a field of the record")


@optional
def note(value, path, problems):
    if not isinstance(value, str) or not value.strip():
        problems.append(f"{path}: must be a line of text")


def positive(unit):
    def check(value, path, problems):
        if not is_number(value) or value <= 0:
            problems.append(f"{path}: {value!r} is not a positive number of {unit}")
    return check


def level(value, path, problems):
    if not is_number(value) or not 0 <= value <= SUPPLY:
        problems.append(f"{path}: {value!r} is not a level between 0 and {SUPPLY} V")


def units(value, path, problems):
    if not is_whole(value) or value < 1:
        problems.append(f"{path}: {value!r} is not a whole number of units")


def code(value, path, problems):
    top = 2 ** CODE_BITS - 1
    if not is_whole(value) or not 1 <= value <= top:
        problems.append(f"{path}: {value!r} is not an IS code between 1 and {top}")


def binary_groups(value, path, problems):
    weights = [2 ** k for k in range(CODE_BITS)]
    if not isinstance(value, list) or not all(is_whole(size) for size in value) or value != weights:
        problems.append(f"{path}: {value!r} is not {weights}, the weights of the {CODE_BITS} IS code bits")


def abba(value, path, problems):
    if not is_whole(value) or value != 2:
        problems.append(f"{path}: ABBA units need 2, not {value!r}")


def kind_of(model):
    full = PREFIX + model if isinstance(model, str) else None
    if full not in cellnet.MODELS:
        return None
    if cellnet.MODELS[full][0] != cellnet.MOS_PINS:
        return "resistor"
    return model[:4] if model.startswith(("nfet", "pfet")) else None


def length(value, path, problems):
    if not is_number(value) or value <= 0:
        problems.append(f"{path}: {value!r} is not a positive size in um")


def size(kind, **extra):
    """A device size: the model, w (not for the fixed-width resistors) and l, and any extra fields."""
    dimensions = ("l",) if kind == "resistor" else ("w", "l")

    def model(value, path, problems):
        if kind_of(value) != kind:
            problems.append(f"{path}: {value!r} is not one of the {kind} models this project draws")

    def check(value, path, problems):
        before = len(problems)
        walk(value, {"model": model, **{d: length for d in dimensions}, **extra}, path, problems)
        if len(problems) > before:
            return
        full = PREFIX + value["model"]
        _, w_min, l_min, step = cellnet.MODELS[full]
        for d, least in (("w", w_min), ("l", l_min)):
            if d not in dimensions:
                continue
            if abs(value[d] / step - round(value[d] / step)) > 1e-6:
                problems.append(f"{path}.{d}: {value[d]} um is off the {step} um grid of {full}")
            elif value[d] < least - 1e-9:
                problems.append(f"{path}.{d}: {value[d]} um is below the {full} minimum of {least} um")
    return check


def net_names(value, path, problems):
    if not isinstance(value, list):
        problems.append(f"{path}: must be a list of net names")
        return
    for i, name in enumerate(value):
        if not isinstance(name, str) or not ZC_OUTPUT.fullmatch(name):
            problems.append(f"{path}[{i}]: {name!r} is not a zc output name (zc_ and a suffix)")


def output_list(value, path, problems):
    if not isinstance(value, list) or not value:
        problems.append(f"{path}: must be a list of [net, sign] pairs")
        return
    for i, entry in enumerate(value):
        if not isinstance(entry, list) or len(entry) != 2:
            problems.append(f"{path}[{i}]: {entry!r} is not a [net, sign] pair")
            continue
        name, sign = entry
        if not isinstance(name, str) or not X_OUTPUT.fullmatch(name):
            problems.append(f"{path}[{i}]: {name!r} is not an x output name (xp or xn, and a suffix)")
        if sign not in ("+", "-"):
            problems.append(f"{path}[{i}]: sign {sign!r} is not + or -")


@optional
def scale(value, path, problems):
    units(value, path, problems)


CELL_FIELDS = {"about": note, "zc": net_names, "outputs": output_list, "scale": scale}


def cell_table(value, path, problems):
    if not isinstance(value, dict) or not value:
        problems.append(f"{path}: must be a table of cells")
        return
    for name, entry in value.items():
        where = f"{path}.{name}"
        before = len(problems)
        walk(entry, CELL_FIELDS, where, problems)
        if len(problems) > before:
            continue
        names = entry["zc"] + [out for out, _ in entry["outputs"]]
        for net in sorted({net for net in names if names.count(net) > 1 or net in FIXED_PORTS}):
            problems.append(f"{where}: the output {net} is repeated or is a fixed port")


def direction(value, path, problems):
    if value not in cellnet.DIRECTIONS:
        problems.append(f"{path}: {value!r} is not one of {', '.join(cellnet.DIRECTIONS)}")


def frequency_pair(value, path, problems):
    if (not isinstance(value, list) or len(value) != 2 or not all(is_number(v) and v > 0 for v in value)
            or not value[0] < value[1]):
        problems.append(f"{path}: {value!r} is not a rising pair of frequencies in Hz")


def plates(value, path, problems):
    walk(value, {"side_um": length, "count": units}, path, problems)


def code_bit(value, path, problems):
    if not is_whole(value) or not 0 <= value < CODE_BITS:
        problems.append(f"{path}: {value!r} is not an IS code bit between 0 and {CODE_BITS - 1}")


@optional
def code_units(value, path, problems):
    units(value, path, problems)


@optional
def code_tail(value, path, problems):
    if not isinstance(value, list) or len(value) != CODE_BITS or not all(is_whole(v) and v >= 0 for v in value):
        problems.append(f"{path}: {value!r} is not a list of {CODE_BITS} whole numbers of units, one for each IS code bit")


def optional_table(shape):
    def check(value, path, problems):
        walk(value, shape, path, problems)
    check.optional = True
    return check


RECORD_FIELDS = {
    "status": note,
    "generator": optional_table({"tool": note, "command": note}),
    "targets": optional_table({"f0_hz": positive("Hz"), "q": positive("Q"), "range_hz": frequency_pair,
                               "idd_a": positive("A"), "input_peak_a": positive("A"), "k": units}),
    "capacitors": optional_table({"c1": positive("F"), "c2": positive("F"), "c1_plates": plates,
                                  "c2_plates": plates,
                                  "lead": optional_table({"resistor": size("resistor"), "switch": size("nfet"),
                                                          "bit": code_bit})}),
    "levels": {"vcm": level, "vref": level, "cin_max_pf": positive("pF")},
    "ports": {name: direction for name in FIXED_PORTS + ("is_code",)},
    "bias": {
        "ibias_ua": positive("uA"),
        "unit_n": size("nfet", current_ua=positive("uA")),
        "unit_p": size("pfet", current_ua=positive("uA")),
        "cascode_bias_n": size("nfet"),
        "cascode_bias_p": size("pfet"),
        "reference": optional_table({"ratio": units, "resistor": size("resistor")}),
        "startup": optional_table({"pullup": size("pfet", count=units), "sense": size("nfet"),
                                   "inject": size("nfet")}),
        "divider": optional_table({"segment": size("resistor"), "segments": units, "vcm_tap": units,
                                   "vref_tap": units}),
        "decoupling": optional_table({"cap": size("nfet", count=units)}),
    },
    "follower": {
        "ib_units": units,
        "input": size("nfet"),
        "input_cascode": size("nfet"),
        "mirror_p": size("pfet"),
        "mirror_p_cascode": size("pfet"),
        "sink_cascode": size("nfet"),
        "copies_per_diode": units,
        "amp": {"tail_units": units, "code_tail_units": code_tail, "pair": size("nfet"), "load": size("pfet")},
        "compensation": {"cc": size("nfet", count=units), "cf": size("nfet"), "rz": size("resistor")},
        "clamp": optional_table({"device": size("nfet"), "mirror_p": size("pfet"), "mirror_n": size("nfet")}),
        "floor_units": code_units,
        "floor_diodes": code_units,
    },
    "transconductor": {
        "groups": binary_groups,
        "code_1mhz": code,
        "pair": size("nfet", fingers_per_side=abba),
        "degeneration": size("resistor"),
        "load_p": size("pfet"),
        "load_p_cascode": size("pfet"),
        "mirror_n": size("nfet"),
        "mirror_n_cascode": size("nfet"),
        "units_per_pair_row": units,
        "units_per_tail_row": units,
    },
    "logic": {"n": size("nfet"), "p": size("pfet"), "park_n": size("nfet"), "park_p": size("pfet")},
    "cells": cell_table,
}


def bias_currents(record, problems):
    bias = record["bias"]
    unit = bias["unit_n"]["current_ua"]
    count = bias["ibias_ua"] / unit
    if abs(count - round(count)) > 1e-6:
        problems.append(f"bias.ibias_ua: {bias['ibias_ua']} uA is not a whole number of NMOS bias units "
                        f"of {unit} uA")

    # each PMOS unit carries the current of one NMOS unit
    if abs(bias["unit_p"]["current_ua"] - unit) > 1e-9 * unit:
        problems.append(f"bias.unit_p.current_ua: {bias['unit_p']['current_ua']} uA differs from "
                        f"bias.unit_n.current_ua ({unit} uA)")


def floor_parts(record, problems):
    follower_ = record["follower"]
    if ("floor_units" in follower_) != ("floor_diodes" in follower_):
        given, missing = ("floor_units", "floor_diodes") if "floor_units" in follower_ else ("floor_diodes", "floor_units")
        problems.append(f"follower.{missing}: missing, while follower.{given} gives the floor of the amplifier output")


def divider_taps(record, problems):
    divider = record["bias"].get("divider")
    if divider is None:
        return
    for tap in ("vcm_tap", "vref_tap"):
        if not divider[tap] < divider["segments"]:
            problems.append(f"bias.divider.{tap}: {divider[tap]} is not inside a string of {divider['segments']} segments")


def check_record(record, source="<record>"):
    """The record, or a RecordError that names every bad field on a line of its own."""
    problems = []
    walk(record, RECORD_FIELDS, "", problems)
    if not problems:
        bias_currents(record, problems)
        floor_parts(record, problems)
        divider_taps(record, problems)
    if problems:
        raise RecordError("\n".join(f"{source}: {problem}" for problem in problems))
    return record


# BIAS

def bias(b, record, source):
    unit_n = field(record, "bias.unit_n", source)
    unit_p = field(record, "bias.unit_p", source)
    ibias_units = round(field(record, "bias.ibias_ua", source) / unit_n["current_ua"])
    n_row, p_row = "ncf", "pcf"

    for i in range(ibias_units):
        b.mos(f"MNB{i}", unit_n, "ibias", "ibias", "vss", n_row)
    b.mos("MNP", unit_n, "pc", "ibias", "vss", n_row)
    b.mos("MNPC", field(record, "follower.sink_cascode", source), "pbias", "vcn", "pc", n_row)
    b.mos("MPB", unit_p, "pbias", "pbias", "vdd", p_row)

    # cascode gates from long diodes at one bias unit
    # vcn is fed by a copy of the vcp diode, never from pbias: pbias needs vcn on MNPC, and a
    # feed from pbias gave the cell a second state with both lines off after a slow supply ramp.
    b.mos("MNVP", unit_n, "vcp", "ibias", "vss", n_row)
    b.mos("MPVP", field(record, "bias.cascode_bias_p", source), "vcp", "vcp", "vdd", p_row)
    b.mos("MPVN", field(record, "bias.cascode_bias_p", source), "vcn", "vcp", "vdd", p_row)
    b.mos("MNVN", field(record, "bias.cascode_bias_n", source), "vcn", "vcn", "vss", n_row)


# CURRENT FOLLOWER

def follower(b, record, source, zc_outputs):
    def f_(path):
        return field(record, f"follower.{path}", source)

    unit_n = field(record, "bias.unit_n", source)
    unit_p = field(record, "bias.unit_p", source)
    n_row, p_row, m_row, pm_row, x_row = "ncf", "pcf", "nmirror", "pmirror", "nfollow"

    # error amplifier
    b.mos("MAP1", f_("amp.pair"), "ad", "f", "at", n_row)
    b.mos("MAP2", f_("amp.pair"), "g", "vcm", "at", n_row)
    for i in range(f_("amp.tail_units")):
        b.mos(f"MAT{i}", unit_n, "at", "ibias", "vss", n_row)

    # tail units on the code's tail gates, so the loop's bandwidth and slew rate follow f0
    for k, count in enumerate(field(record, "follower.amp", source).get("code_tail_units", [])):
        for i in range(count):
            b.mos(f"MATC{k}_{i}", unit_n, "at", f"tg{k}", "vss", x_row)
    b.mos("MAL1", f_("amp.load"), "ad", "ad", "vdd", p_row)
    b.mos("MAL2", f_("amp.load"), "g", "ad", "vdd", p_row)

    # floor of the amplifier output
    # MGF holds g at about the gate voltage of MIN at the floor current over the floor_diodes
    # devices of MGR1, so that g never falls far below its working range while the clamp feeds f.
    # Once it had fallen to ground, the amplifier slewed g back up too slowly at the top codes, and
    # f swung between the rails. The parallel diodes keep the floor below g at the operating point,
    # where MGF would otherwise load g and lower the loop gain.
    floor_units = field(record, "follower", source).get("floor_units")
    if floor_units:
        for i in range(floor_units):
            b.mos(f"MGB{i}", unit_p, "gfb", "pbias", "vdd", p_row)
        b.mos("MGR2", f_("input"), "gfb", "gfb", "gfr", x_row)
        for i in range(f_("floor_diodes")):
            b.mos(f"MGR1_{i}", f_("input"), "gfr", "gfr", "vss", x_row)
        b.mos("MGF", f_("input"), "vdd", "gfb", "g", x_row)

    # compensation
    b.res("RZ", f_("compensation.rz"), "g", "gc", "res")
    for i in range(f_("compensation.cc.count")):
        b.mos(f"MCC{i}", f_("compensation.cc"), "vss", "gc", "vss", n_row)
    b.mos("MCF", f_("compensation.cf"), "vss", "f", "vss", n_row)

    # input device and IB source
    b.mos("MIN", f_("input"), "fi", "g", "vss", n_row)
    b.mos("MINC", f_("input_cascode"), "f", "vcn", "fi", n_row)
    ib_units = f_("ib_units")
    for i in range(ib_units):
        b.mos(f"MIB{i}", unit_p, f"ib{i}", "pbias", "vdd", p_row)
        b.mos(f"MIBC{i}", unit_p, "f", "vcp", f"ib{i}", p_row)

    # feeders, pmos diodes and copies
    outputs = ["z"] + list(zc_outputs)
    per_diode = f_("copies_per_diode")
    diodes = [outputs[i:i + per_diode] for i in range(0, len(outputs), per_diode)]
    for k, copies in enumerate(diodes):
        b.mos(f"MFD{k}", f_("input"), f"fd{k}", "g", "vss", n_row)
        b.mos(f"MFDC{k}", f_("input_cascode"), f"dn{k}", "vcn", f"fd{k}", n_row)
        b.mos(f"MPD{k}", f_("mirror_p"), f"pd{k}", f"dn{k}", "vdd", pm_row)
        b.mos(f"MPDC{k}", f_("mirror_p_cascode"), f"dn{k}", "vcp", f"pd{k}", pm_row)
        for out in copies:
            b.mos(f"MPO_{out}", f_("mirror_p"), f"po_{out}", f"dn{k}", "vdd", pm_row)
            b.mos(f"MPOC_{out}", f_("mirror_p_cascode"), out, "vcp", f"po_{out}", pm_row)
            for i in range(ib_units):
                b.mos(f"MSN_{out}_{i}", unit_n, f"sn_{out}", "ibias", "vss", m_row)
            b.mos(f"MSNC_{out}", f_("sink_cascode"), out, "vcn", f"sn_{out}", m_row)

    # anti-starvation clamp
    # Once the x outputs pull more than IB out of f, MCL sources the rest from vdd with f about a
    # threshold below vcm, and its NMOS copies take the same current out of z and every zc. The
    # follower then cannot starve and keeps its gain, and at the operating point the clamp is off.
    clamp = field(record, "follower", source).get("clamp")
    if clamp:
        b.mos("MCL", clamp["device"], "cls", "vcm", "f", x_row)
        b.mos("MCLP", clamp["mirror_p"], "cls", "cls", "vdd", p_row)
        b.mos("MCLQ", clamp["mirror_p"], "cln", "cls", "vdd", p_row)
        b.mos("MCLN", clamp["mirror_n"], "cln", "cln", "vss", x_row)
        for out in outputs:
            b.mos(f"MCLO_{out}", clamp["mirror_n"], out, "cln", "vss", m_row)


# TRANSCONDUCTOR

def unit_rows(record, source, scale=1):
    """Units of the transconductor as (group, index), cut into pair rows and tail rows.

    A cell of scale k has k units for each unit of the IS code, so its Gm is k times that of a
    cell of scale 1 at every code.
    """
    groups = field(record, "transconductor.groups", source)
    units = [(k, u) for k, size in enumerate(groups) for u in range(size * scale)]
    per_pair = field(record, "transconductor.units_per_pair_row", source)
    per_tail = field(record, "transconductor.units_per_tail_row", source)
    return ([units[i:i + per_pair] for i in range(0, len(units), per_pair)],
            [units[i:i + per_tail] for i in range(0, len(units), per_tail)])


def transconductor(b, record, source, outputs, scale=1):
    def t_(path):
        return field(record, f"transconductor.{path}", source)

    unit_n = field(record, "bias.unit_n", source)
    logic = {kind: field(record, f"logic.{kind}", source) for kind in ("n", "p", "park_n", "park_p")}
    pair, deg = t_("pair"), t_("degeneration")
    groups = t_("groups")
    pair_rows, tail_rows = unit_rows(record, source, scale)
    units = [unit for row_units in pair_rows for unit in row_units]

    # pair rows, ABBA units, a dummy at each end
    for r, row_units in enumerate(pair_rows):
        row = f"pair{r}"
        b.mos(f"MDL{r}", pair, "vss", "vss", "vss", row, dummy=True)
        for k, u in row_units:
            tag = f"{k}_{u}"
            b.mos(f"MA1_{tag}", pair, "da", "z", f"sa{k}", row)
            b.mos(f"MB1_{tag}", pair, "db", "vref", f"sb{k}", row)
            b.mos(f"MB2_{tag}", pair, "db", "vref", f"sb{k}", row)
            b.mos(f"MA2_{tag}", pair, "da", "z", f"sa{k}", row)
        b.mos(f"MDR{r}", pair, "vss", "vss", "vss", row, dummy=True)

    # degeneration and tails, one of each per unit and side
    tail = unit_n
    for r, row_units in enumerate(tail_rows):
        row = f"tail{r}"
        b.mos(f"MTDL{r}", tail, "vss", "vss", "vss", row, dummy=True)
        for k, u in row_units:
            tag = f"{k}_{u}"
            b.mos(f"MTA_{tag}", tail, f"sa{k}", f"tg{k}", "vss", row)
            b.mos(f"MTB_{tag}", tail, f"sb{k}", f"tg{k}", "vss", row)
        b.mos(f"MTDR{r}", tail, "vss", "vss", "vss", row, dummy=True)
    for k, u in units:
        b.res(f"RD_{k}_{u}", deg, f"sa{k}", f"sb{k}", "res")

    # tail gate switches
    for k in range(len(groups)):
        bit = code_port(k)
        b.mos(f"MSW{k}", logic["park_n"], f"tg{k}", bit, "ibias", "nlogic")
        b.mos(f"MSD{k}", logic["n"], f"tg{k}", f"bn{k}", "vss", "nlogic")
        b.mos(f"MIVN{k}", logic["n"], f"bn{k}", bit, "vss", "nlogic")
        b.mos(f"MIVP{k}", logic["p"], f"bn{k}", bit, "vdd", "pcf")

    # code 0 parks z at vref
    bits = [code_port(k) for k in range(len(groups))]
    chain = ["vdd"] + [f"nor{i}" for i in range(len(bits) - 1)] + ["zero"]
    for i, bit in enumerate(reversed(bits)):
        b.mos(f"MNRP{i}", logic["p"], chain[i + 1], bit, chain[i], "pcf")
    for i, bit in enumerate(bits):
        b.mos(f"MNRN{i}", logic["n"], "zero", bit, "vss", "nlogic")
    b.mos("MZIN", logic["n"], "zero_b", "zero", "vss", "nlogic")
    b.mos("MZIP", logic["p"], "zero_b", "zero", "vdd", "pcf")
    b.mos("MPKN", logic["park_n"], "z", "zero", "vref", "nlogic")
    b.mos("MPKP", logic["park_p"], "z", "zero_b", "vref", "pcf")

    # pmos loads, wide-swing cascoded
    for side in ("a", "b"):
        b.mos(f"MLD_{side}", t_("load_p"), f"lc_{side}", f"d{side}", "vdd", "pmirror")
        b.mos(f"MLDC_{side}", t_("load_p_cascode"), f"d{side}", "vcp", f"lc_{side}", "pmirror")

    # outputs: a pmos copy of one side, an nmos copy of the other
    sources = {"a": [], "b": []}
    sinks = {"a": [], "b": []}
    for name, sign in outputs:
        own, other = ("a", "b") if sign == "+" else ("b", "a")
        sources[own].append(name)
        sinks[other].append(name)
    for side in ("a", "b"):
        for out in sources[side]:
            b.mos(f"MCP_{out}", t_("load_p"), f"cp_{out}", f"d{side}", "vdd", "pmirror")
            b.mos(f"MCPC_{out}", t_("load_p_cascode"), out, "vcp", f"cp_{out}", "pmirror")

        # each nmos diode drives two sinks at most, fed by its own pmos copy
        groups = [sinks[side][i:i + 2] for i in range(0, len(sinks[side]), 2)]
        for j, group in enumerate(groups):
            node = f"nd{side}{j}"
            b.mos(f"MCP_{node}", t_("load_p"), f"cp_{node}", f"d{side}", "vdd", "pmirror")
            b.mos(f"MCPC_{node}", t_("load_p_cascode"), node, "vcp", f"cp_{node}", "pmirror")
            b.mos(f"MND_{node}", t_("mirror_n"), f"nc_{node}", node, "vss", "nmirror")
            b.mos(f"MNDC_{node}", t_("mirror_n_cascode"), node, "vcn", f"nc_{node}", "nmirror")
            for out in group:
                b.mos(f"MNC_{out}", t_("mirror_n"), f"nk_{out}", node, "vss", "nmirror")
                b.mos(f"MNCC_{out}", t_("mirror_n_cascode"), out, "vcn", f"nk_{out}", "nmirror")


def build(record, name, source="<record>"):
    check_record(record, source)
    cells = field(record, "cells", source)
    if name not in cells:
        raise RecordError(f"{source}: cells.{name}: missing")
    spec = cells[name]
    zc = field(record, f"cells.{name}.zc", source)
    outputs = field(record, f"cells.{name}.outputs", source)
    groups = field(record, "transconductor.groups", source)

    b = Builder(name, source)
    scale_ = spec.get("scale", 1)
    pair_rows, tail_rows = unit_rows(record, source, scale_)

    # FLOORPLAN, bottom to top
    for r in range(len(tail_rows)):
        b.row(f"tail{r}", "nmos")
    b.row("res", "res")
    for r in range(len(pair_rows)):
        b.row(f"pair{r}", "nmos")
    b.row("nlogic", "nmos")
    # the code's amplifier tail units, the floor and the NMOS side of the clamp
    follower_ = field(record, "follower", source)
    if any(follower_["amp"].get("code_tail_units", [])) or follower_.get("floor_units") or follower_.get("clamp"):
        b.row("nfollow", "nmos")
    b.row("nmirror", "nmos")
    b.row("ncf", "nmos")
    b.row("pmirror", "pmos")
    b.row("pcf", "pmos")

    bias(b, record, source)
    follower(b, record, source, zc)
    transconductor(b, record, source, outputs, scale_)

    fixed = field(record, "ports", source)
    codes = [code_port(k) for k in range(len(groups))]
    directions = {port: fixed[port] for port in FIXED_PORTS}
    directions.update({port: "out" for port in list(zc) + [out for out, _ in outputs]})
    directions.update({port: fixed["is_code"] for port in codes})
    cell = {
        "cell": name,
        "note": f"generated by ophel_sizer.cells from the sizing record; {spec.get('about', 'first cut')}",
        "ports": list(directions),
        "directions": directions,
        "devices": b.devices,
        "rows": b.rows,
        "rings": [{"name": "pair_ring", "net": "vss",
                   "rows": [f"pair{r}" for r in range(len(pair_rows))],
                   "gates": ["z", "vref"]}],
    }
    return cellnet.validate(cell, f"{source} ({name})")


def load_record(path):
    path = Path(path)
    try:
        return json.loads(path.read_text()), str(path)
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None


# BENCH LEVELS

def levels_include(record, source="<record>"):
    """The bench's levels and code as SPICE parameters; .csparam copies what the control block reads."""
    check_record(record, source)
    levels = record["levels"]
    code_1mhz = record["transconductor"]["code_1mhz"]
    lines = [f".param vcm_level={levels['vcm']!r}",
             f".param vref_level={levels['vref']!r}",
             f".param ibias_level={record['bias']['ibias_ua']!r}u"]
    lines += [f".param is_code{k}={code_1mhz >> k & 1}" for k in range(CODE_BITS)]
    divider = record["bias"].get("divider")
    if divider:
        lines.append(f".param vcm_fraction={divider['vcm_tap'] / divider['segments']!r} "
                     f"vref_fraction={divider['vref_tap'] / divider['segments']!r}")
    for name in ("unit_n", "unit_p"):
        unit = record["bias"][name]
        lines.append(f".param {name}_w={unit['w']!r} {name}_l={unit['l']!r}")
    lines += [f".param cin_max={levels['cin_max_pf']!r}p",
              ".csparam vref_level={vref_level}",
              ".csparam cin_max={cin_max}"]
    return "\n".join(lines) + "\n"


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


USAGE = """usage: python -m ophel_sizer.cells RECORD CELL OUT.json
       python -m ophel_sizer.cells --levels RECORD OUT.spice"""


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    levels = argv[0] == "--levels"
    try:
        record, source = load_record(argv[1] if levels else argv[0])
        if levels:
            text = levels_include(record, source)
        else:
            cell = build(record, argv[1], source)
            cellnet.check_bins(cell, f"{source} ({argv[1]})")
    except (RecordError, cellnet.CellNetError) as error:
        for line in str(error).splitlines():
            print(f"error: {line}", file=sys.stderr)
        return 1

    if levels:
        out = write(argv[2], text)
        print(f"{out}: levels and IS code {record['transconductor']['code_1mhz']} of {source}")
    else:
        out = write(argv[2], json.dumps(cell, indent=1) + "\n")
        print(f"{out}: {len(cell['devices'])} devices, {len(cell['rows'])} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
