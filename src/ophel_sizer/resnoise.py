"""Thermal noise of the res_xhigh_po bodies for the noise benches, which the kit's model leaves out.

Every such resistor of the block gets a noise current of 4kT/R across its own terminals. A 1 ohm
resistor to ground makes a voltage of density sqrt(4kT), and a behavioural source turns it into a
current of gain 1/sqrt(R), where R is read from a replica of the same length at the corner's own
resistor model and temperature. The source's gain is the only part that depends on R, and at the
operating point its output is zero, so the block's bias is unchanged.
"""

import argparse
import re
import sys
from pathlib import Path

MODEL = "sky130_fd_pr__res_xhigh_po_0p35"
REPLICA_VOLTS = 0.1
DUT = re.compile(r"^\s*(xdut)\s+(.*?)\s+(\S+)\s*$", re.IGNORECASE)
LENGTH = re.compile(r"\bL\s*=\s*([0-9.eE+-]+)")
MULTIPLE = re.compile(r"\b(mult|m)\s*=\s*(\S+)", re.IGNORECASE)


class NetlistError(ValueError):
    pass


# NETLISTS

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def read_subckts(paths):
    """Each subcircuit's ports and instance lines, by name, from SPICE netlists."""
    subckts = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        current = None
        for line in logical_lines(path.read_text()):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1]
                subckts[current] = {"ports": fields[2:], "instances": []}
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                subckts[current]["instances"].append(fields)
    return subckts


def split_instance(fields):
    """Name, nets, cell and parameters of an instance line."""
    params = [f for f in fields[1:] if "=" in f]
    positional = [f for f in fields[1:] if "=" not in f]
    return fields[0], positional[:-1], positional[-1], " ".join(params)


def find_resistors(subckts, top_cell, top_nets, prefix):
    """Every res_xhigh_po under top_cell, with its flattened name, its two nets and its length."""
    if top_cell not in subckts:
        raise NetlistError(f"no subcircuit {top_cell} in the netlists")
    ports = subckts[top_cell]["ports"]
    if len(ports) != len(top_nets):
        raise NetlistError(f"{prefix} connects {len(top_nets)} nets to the {len(ports)} ports of {top_cell}")
    mapping = dict(zip(ports, top_nets))

    def net(name):
        return mapping.get(name, f"{prefix}.{name}")

    found = []
    for fields in subckts[top_cell]["instances"]:
        name, nets, cell, params = split_instance(fields)
        if cell == MODEL:
            length = LENGTH.search(params)
            if not length or len(nets) != 3:
                raise NetlistError(f"{prefix}.{name.lower()}: a {MODEL} without two terminals, a body and its L")
            # One source stands for one body, so parallel bodies would be given too little noise.
            multiples = [value for _, value in MULTIPLE.findall(params) if value != "1"]
            if multiples:
                raise NetlistError(f"{prefix}.{name.lower()}: a {MODEL} of multiple {multiples[0]}, "
                                   "whose added noise would stand for one body only")
            found.append({"name": f"{prefix}.{name}".lower(), "a": net(nets[0]), "b": net(nets[1]),
                          "l": float(length.group(1))})
        elif cell in subckts:
            found += find_resistors(subckts, cell, [net(n) for n in nets], f"{prefix}.{name}".lower())
    return found


def dut_line(bench):
    """Nets and cell of the bench's xdut instance."""
    bench = Path(bench)
    if not bench.is_file():
        raise NetlistError(f"{bench}: no such bench")
    for line in logical_lines(bench.read_text()):
        match = DUT.match(line)
        if match:
            return match.group(2).split(), match.group(3)
    raise NetlistError(f"{bench}: no xdut instance")


# NOISE SOURCES

def length_tag(length):
    return f"{length:g}".replace(".", "p")


def source_lines(resistors):
    """Replicas of each length, then a 1 ohm generator and a current source for each resistor."""
    if not resistors:
        raise NetlistError(f"no {MODEL} in the block, so there is no noise to add")
    lines = ["* REPLICAS, one for each length, read at the corner's resistor model and temperature"]
    for length in sorted({r["l"] for r in resistors}):
        tag = length_tag(length)
        lines.append(f"xnzrep_{tag} nzrep_{tag} 0 0 {MODEL} L={length:g} mult=1")
        lines.append(f"vnzrep_{tag} nzrep_{tag} 0 {REPLICA_VOLTS:g}")
    lines.append("")
    lines.append("* BODY NOISE of each resistor, 4kT/R across its terminals")
    for r in resistors:
        tag = r["name"].replace(".", "_")
        conductance = f"abs(i(vnzrep_{length_tag(r['l'])})) / {REPLICA_VOLTS:g}"
        lines.append(f"rnz_{tag} nz_{tag} 0 1")
        lines.append(f"bnz_{tag} {r['a']} {r['b']} i = v(nz_{tag}) * sqrt({conductance})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", help="deck with the xdut instance")
    parser.add_argument("netlists", nargs="+", help="SPICE netlists of the block and its cells")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        nets, cell = dut_line(args.bench)
        resistors = find_resistors(read_subckts(args.netlists), cell, nets, "xdut")
        lines = source_lines(resistors)
    except NetlistError as error:
        print(f"resnoise: {error}", file=sys.stderr)
        return 1
    head = [f"* Generated by python -m ophel_sizer.resnoise from {args.bench} and {' '.join(args.netlists)}. "
            "Do not edit.",
            f"* {len(resistors)} {MODEL} bodies"]
    Path(args.out).write_text("\n".join(head + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
