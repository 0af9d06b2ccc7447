"""The biquad block from the sizing record: both ZC-CFTA cells, C1 and C2, the bias and the references."""

import json
import sys
from pathlib import Path

from ophel_sizer import cells

PREFIX = cells.PREFIX
MIM = PREFIX + "cap_mim_m3_1"
OUTPUTS = ("lp", "bp", "hp", "br", "ap")
DIRECTIONS = {"vdd": "inout", "vss": "inout", "in": "in", **{name: "out" for name in OUTPUTS}}

# TOPOLOGY
# CFTA2 is the lossy integrator on the input, CFTA1 the lossless one. The x outputs without a
# suffix close the loop: CFTA2's x+ drives f1, and both x- outputs go back to f2, which is `in`.
LOOP = {
    "cfta1": {"f": "f1", "z": "z1", "ibias": "ibias1", "xn": "in"},
    "cfta2": {"f": "in", "z": "z2", "ibias": "ibias2", "xp": "f1", "xn": "in"},
}
CAPACITORS = {"c1": "z1", "c2": "z2"}


class Block:
    def __init__(self):
        self.devices = []

    def add(self, name, size, pins):
        model = PREFIX + size["model"]
        width = size["w"] if "w" in size else cells.cellnet.MODELS[model][1]  # the 0p35 resistors have one width
        self.devices.append({"name": name, "model": model, "w": width, "l": size["l"], "pins": pins})

    def mos(self, name, size, d, g, s, body=None):
        body = body or ("vdd" if size["model"].startswith("pfet") else "vss")
        self.add(name, size, {"d": d, "g": g, "s": s, "b": body})

    def res(self, name, size, p, n):
        self.add(name, size, {"p": p, "n": n, "b": "vss"})

    def mim(self, name, side, top, bottom):
        self.devices.append({"name": name, "model": MIM, "w": side, "l": side, "pins": {"c0": top, "c1": bottom}})


def need(record, path, source):
    return cells.field(record, path, source)


# CELLS

def pin_map(cell, name, source):
    """Nets of one cell's ports in the biquad."""
    loop = LOOP[name]
    nets = {}
    for port in cell["ports"]:
        if port in ("vdd", "vss", "vcm", "vref") or port.startswith("is_code["):
            nets[port] = port
        elif port in loop:
            nets[port] = loop[port]
        else:
            suffix = port.split("_", 1)[1] if "_" in port else None
            if suffix not in OUTPUTS:
                raise cells.RecordError(f"{source}: cells.{name}: output {port} belongs to no biquad output "
                                        f"and closes no loop")
            nets[port] = suffix
    return nets


# BIAS
# Constant-gm core: an NMOS diode of the bias units, a wide device of `ratio` times as many units on
# the resistor, and a cascoded PMOS mirror. The cells take their ibias from cascoded PMOS copies.

def bias(b, record, source):
    unit_n = need(record, "bias.unit_n", source)
    unit_p = need(record, "bias.unit_p", source)
    reference = need(record, "bias.reference", source)
    units = round(need(record, "bias.ibias_ua", source) / unit_n["current_ua"])

    # core
    for i in range(units):
        b.mos(f"MR1_{i}", unit_n, "n1", "n1", "vss")
    for i in range(units * reference["ratio"]):
        b.mos(f"MR2_{i}", unit_n, "pg", "n1", "nr")
    b.res("RREF", reference["resistor"], "nr", "vss")
    for i in range(units):
        b.mos(f"MQ1_{i}", unit_p, "qa1", "pg", "vdd")
        b.mos(f"MQ1C_{i}", unit_p, "n1", "vcpb", "qa1")
        b.mos(f"MQ2_{i}", unit_p, "qa2", "pg", "vdd")
        b.mos(f"MQ2C_{i}", unit_p, "pg", "vcpb", "qa2")

    # cascode gate from a long diode at one unit
    b.mos("MQB", need(record, "bias.cascode_bias_p", source), "vcpb", "vcpb", "vdd")
    b.mos("MRB", unit_n, "vcpb", "n1", "vss")

    # start-up
    # With the core off, the pull-up lifts su, which pulls pg into n1 and the cascode gate to vss;
    # the cascode gate needs its own injector, because with it high the core has a second state.
    startup = need(record, "bias.startup", source)
    pullup = startup["pullup"]
    chain = ["vdd"] + [f"sp{k}" for k in range(1, pullup["count"])] + ["su"]
    for k in range(pullup["count"]):
        b.mos(f"MSP{k}", pullup, chain[k + 1], "vss", chain[k])
    b.mos("MSS", startup["sense"], "su", "n1", "vss")
    b.mos("MSI", startup["inject"], "pg", "su", "n1")
    b.mos("MSC", startup["inject"], "vcpb", "su", "vss")

    # ibias of each cell
    for k in (1, 2):
        for i in range(units):
            b.mos(f"MO{k}_{i}", unit_p, f"oa{k}", "pg", "vdd")
            b.mos(f"MO{k}C_{i}", unit_p, f"ibias{k}", "vcpb", f"oa{k}")


# REFERENCES
# vcm and vref are taps of one resistor string, each on a MOS capacitor. Their loads are gates
# only, apart from the z parking switches at code 0.

def references(b, record, source):
    divider = need(record, "bias.divider", source)
    segments = divider["segments"]
    taps = {divider["vcm_tap"]: "vcm", divider["vref_tap"]: "vref", 0: "vss", segments: "vdd"}
    nodes = [taps.get(k, f"dv{k}") for k in range(segments + 1)]
    for k in range(segments):
        b.res(f"RDV{k}", divider["segment"], nodes[k + 1], nodes[k])

    cap = need(record, "bias.decoupling.cap", source)
    for net, tag in (("vcm", "CM"), ("vref", "RF")):
        for i in range(cap["count"]):
            b.mos(f"MC{tag}{i}", cap, "vss", net, "vss")


# CAPACITORS
# The top plates are on the z nodes. Where the record gives a lead network, the bottom plates reach
# vss through a resistor, which an NMOS switch shorts unless the code's lead bit is set. The
# resistor gives each integrator a zero that offsets the followers' lag at the top codes, and the
# switch keeps it out of the lower codes, where it would bend the output shapes.

def capacitors(b, record, source):
    lead = need(record, "capacitors", source).get("lead")
    if lead:
        logic = need(record, "logic", source)
        bit = cells.code_port(lead["bit"])
        b.mos("MLIN", logic["n"], "lead_off", bit, "vss")
        b.mos("MLIP", logic["p"], "lead_off", bit, "vdd")
    for name, node in CAPACITORS.items():
        index = name[1]
        bottom = f"c{index}b" if lead else "vss"
        plates = need(record, f"capacitors.{name}_plates", source)
        for i in range(plates["count"]):
            b.mim(f"C{index}_{i}", plates["side_um"], node, bottom)
        if lead:
            b.res(f"RC{index}", lead["resistor"], bottom, "vss")
            b.mos(f"MLS{index}", lead["switch"], bottom, "lead_off", "vss")


# BLOCK

def build(record, source="<record>"):
    cells.check_record(record, source)
    bits = [cells.code_port(k) for k in range(len(need(record, "transconductor.groups", source)))]

    instances = []
    for name in LOOP:
        cell = cells.build(record, name, source)
        instances.append({"name": f"x{name.replace('cfta', 'cf')}", "cell": name,
                          "pins": pin_map(cell, name, source)})

    b = Block()
    capacitors(b, record, source)
    bias(b, record, source)
    references(b, record, source)

    directions = dict(DIRECTIONS) | {bit: need(record, "ports.is_code", source) for bit in bits}
    block = {
        "cell": "biquad",
        "note": "generated by ophel_sizer.biquad from the sizing record",
        "ports": list(directions),
        "directions": directions,
        "instances": instances,
        "devices": b.devices,
    }
    check(block, source)
    return block


def check(block, source):
    """Every biquad output is reached by a cell; names and ports are checked with the schematic."""
    reached = {net for entry in block["instances"] for net in entry["pins"].values()}
    for output in OUTPUTS:
        if output not in reached:
            raise cells.RecordError(f"{source}: biquad: no cell output reaches {output}")


USAGE = "usage: python -m ophel_sizer.biquad RECORD OUT.json"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        record, source = cells.load_record(argv[0])
        block = build(record, source)
    except cells.RecordError as error:
        for line in str(error).splitlines():
            print(f"error: {line}", file=sys.stderr)
        return 1
    out = cells.write(argv[1], json.dumps(block, indent=1) + "\n")
    print(f"{out}: {len(block['instances'])} cells, {len(block['devices'])} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
