"""Replica devices of the cfta bench, generated from the cell netlists."""

import re
import sys
from pathlib import Path

from ophel_sizer import cellnet, cells

# DEVICE ROLES
# Every MOS device of a cell must match exactly one pattern below, so that a device added to
# the cells is refused here until it has been given a role.
SIGNAL = {
    "error amplifier": r"MAP[12]|MAT\d+|MATC(?P<code_tail>\d+)_\d+|MAL[12]",
    "input device and IB sources": r"MINC?|MIBC?\d+",
    "feeders, PMOS diodes and copies": r"MFDC?\d+|MPDC?\d+|MPOC?_\w+",
    "z and zc sinks": r"MSN_\w+_\d+|MSNC_\w+",
    "pair and tails": r"M[AB][12]_(?P<pair>\d+)_\d+|MT[AB]_(?P<tail>\d+)_\d+",
    "pair loads and output mirrors": r"MLDC?_[ab]|MCPC?_\w+|MNDC?_\w+|MNCC?_\w+",
}
AT_REST = {
    "bias diodes and cascode bias": r"MNB\d+|MNP|MNPC|MPB|MPVN|MNVN|MNVP|MPVP",
    "compensation capacitors": r"MCC\d+|MCF",
    "anti-starvation clamp, off at the operating point": r"MCL|MCLP|MCLQ|MCLN|MCLO_\w+",
    "floor of the amplifier output and its bias": r"MGB\d+|MGR1_\d+|MGR2|MGF",
    "code logic, switches and park gate": r"MSW\d+|MSD\d+|MIVN\d+|MIVP\d+|MNRP\d+|MNRN\d+|MZIN|MZIP|MPKN|MPKP",
}


class BenchError(ValueError):
    pass


def role(device, code):
    """'signal' or the reason that the device carries no signal current."""
    if device.get("dummy"):
        return "dummy"
    found = [(kind, name, re.fullmatch(pattern, device["name"]))
             for kind, table in (("signal", SIGNAL), ("rest", AT_REST)) for name, pattern in table.items()]
    found = [(kind, name, match) for kind, name, match in found if match]
    if len(found) != 1:
        roles = ", ".join(name for _, name, _ in found) or "no role"
        raise BenchError(f"{device['name']}: {roles}, where exactly one role is needed")
    kind, name, match = found[0]
    if kind == "rest":
        return name
    groups = match.groupdict()
    group = groups.get("pair") or groups.get("tail") or groups.get("code_tail")
    if group is not None and not code >> int(group) & 1:
        return "unit of a group that the IS code turns off"
    return "signal"


# REPLICA CLASSES
# Devices of one model and size on the same four nets are one device for the operating
# point, so they share a replica, named after the first of them.

def classes(cell, code):
    members = {}
    for device in cell["devices"]:
        if not cellnet.is_mos(device) or role(device, code) != "signal":
            continue
        key = (device["model"], device["w"], device["l"], tuple(device["pins"][p] for p in cellnet.MOS_PINS))
        members.setdefault(key, []).append(device)
    return list(members.values())


def triode_by_design(cell):
    """Diode-side cascodes of wide-swing mirrors, whose drain is the gate of the device below them."""
    below = {}
    for device in cell["devices"]:
        if cellnet.is_mos(device):
            below.setdefault(device["pins"]["d"], []).append(device)
    found = set()
    for device in cell["devices"]:
        if not cellnet.is_mos(device):
            continue
        pins = device["pins"]
        if pins["d"] == pins["s"]:
            continue
        for lower in below.get(pins["s"], []):
            if lower["model"] == device["model"] and lower["pins"]["g"] == pins["d"]:
                found.add(device["name"])
    return found


def interchangeable_nets(cell):
    """Inner nets that LVS cannot tell apart, which the extracted netlist leaves unnamed."""
    ports = set(cell["ports"])
    seen = {}
    for device in cell["devices"]:
        for pin, net in device["pins"].items():
            if net in ports:
                continue
            others = tuple((p, "*" if n == net else n) for p, n in sorted(device["pins"].items()))
            seen.setdefault(net, []).append((device["model"], device["w"], device["l"], pin, others))
    signatures = {}
    for net, entries in seen.items():
        signatures.setdefault(tuple(sorted(entries)), []).append(net)
    return {net for nets in signatures.values() if len(nets) > 1 for net in nets}


# BENCH INSTANCES

def instances(bench_text, cells_by_name):
    """Bench instance name and port-to-node map for every instance of the given cells."""
    found = []
    for line in bench_text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or words[-1] not in cells_by_name:
            continue
        cell = cells_by_name[words[-1]]
        nodes = words[1:-1]
        if len(nodes) != len(cell["ports"]):
            raise BenchError(f"{words[0]}: {len(nodes)} nodes for the {len(cell['ports'])} ports of {words[-1]}")
        found.append((words[0], cell, dict(zip(cell["ports"], nodes))))
    missing = set(cells_by_name) - {cell["cell"] for _, cell, _ in found}
    if missing:
        raise BenchError(f"the bench has no instance of {', '.join(sorted(missing))}")
    return found


def figure_index(instance):
    match = re.fullmatch(r"xdut(\d+)", instance, re.I)
    if not match:
        raise BenchError(f"{instance}: bench instances of the cells must be named xdutN")
    return match.group(1)


# INCLUDE

def replica_block(instance, cell, nodes, code):
    n = figure_index(instance)
    groups = classes(cell, code)
    triode = triode_by_design(cell)
    free = interchangeable_nets(cell)

    # A free net is set by the replica stack itself, so every device on it needs a replica, and
    # every class on it must hold the same number of devices.
    owner = {device["name"]: group for group in groups for device in group}
    for net in sorted(free):
        sizes = set()
        for device in cell["devices"]:
            if net in device["pins"].values():
                if device["name"] not in owner:
                    raise BenchError(f"{cell['cell']}: net {net} has no name in the extracted netlist "
                                     f"and feeds {device['name']}, which has no replica")
                sizes.add(len(owner[device["name"]]))
        if len(sizes) > 1:
            raise BenchError(f"{cell['cell']}: net {net} has no name in the extracted netlist "
                             f"and joins classes of unequal size")

    def node(net):
        return "0" if nodes.get(net) == "0" else f"r{n}_{net}"

    lines = [f"* {cell['cell']} ({instance})"]
    copied = []
    for group in groups:
        for net in group[0]["pins"].values():
            if net not in free and net not in copied and node(net) != "0":
                copied.append(net)
                lines.append(f"e{n}_{net} r{n}_{net} 0 {nodes.get(net, f'{instance}.{net}')} 0 1")

    figures = []
    for group in groups:
        first = group[0]
        name = first["name"].lower()
        pins = {pin: node(net) for pin, net in first["pins"].items()}
        parallel = f" and {len(group) - 1} in parallel" if len(group) > 1 else ""
        lines.append(f"* {first['name']}{parallel}")
        lines.append(cellnet.spice_line(dict(first, name=f"r{n}_{name}", pins=pins)))

        high, low = ("s", "d") if first["model"].startswith(cells.PREFIX + "pfet") else ("d", "s")
        vds = f"v({pins[high]})" if pins[low] == "0" else f"v({pins[high]}) - v({pins[low]})"
        prefix = "triode" if first["name"] in triode else "margin"
        figures.append((f"{prefix}{n}_{name}_v", f"{vds} - @m.xr{n}_{name}.m{first['model']}[vdsat]"))
    return lines, figures


def include(record, bench_text, cell_list, source="<record>"):
    cells.check_record(record, source)
    code = record["transconductor"]["code_1mhz"]
    by_name = {cell["cell"]: cell for cell in cell_list}
    circuit, figures = [], []
    for instance, cell, nodes in instances(bench_text, by_name):
        lines, found = replica_block(instance, cell, nodes, code)
        circuit += lines
        figures += found

    out = ["* REPLICAS OF THE SIGNAL-PATH DEVICES",
           f"* written by ophel_sizer.benchgen from the sizing record and the cell netlists, IS code {code}",
           "* Each replica copies the nets of one DUT device through a VCVS. A net that the extracted",
           "* netlist leaves unnamed is set by the replica stack instead.",
           *circuit,
           "",
           "* vds - vdsat at the operating point. Figures named triode are the diode-side cascodes of",
           "* wide-swing mirrors, which sit in triode by design.",
           ".control",
           "set num_threads=1",
           "op"]
    out += [f"let {name} = {expression}" for name, expression in figures]
    out += [f"print {name}" for name, _ in figures]

    # least signal-path margin of each cell, the figure that the headroom rows bound
    for instance, cell, _ in instances(bench_text, by_name):
        n = figure_index(instance)
        margins = [name for name, _ in figures if name.startswith(f"margin{n}_")]
        if not margins:
            raise BenchError(f"{cell['cell']}: no signal-path device has a replica")
        out.append(f"let headroom{n}_v = {margins[0]}")
        out += [f"let headroom{n}_v = (headroom{n}_v + {name} - abs(headroom{n}_v - {name})) / 2"
                for name in margins[1:]]
        out.append(f"print headroom{n}_v")
    out.append(".endc")
    return "\n".join(out) + "\n"


USAGE = "usage: python -m ophel_sizer.benchgen RECORD BENCH OUT.spice CELL.json..."


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 4:
        print(USAGE, file=sys.stderr)
        return 2
    record_path, bench, out = argv[:3]
    try:
        record, source = cells.load_record(record_path)
        cell_list = [cellnet.load(path) for path in argv[3:]]
        text = include(record, Path(bench).read_text(), cell_list, source)
    except (cells.RecordError, cellnet.CellNetError, BenchError, OSError) as error:
        for line in str(error).splitlines():
            print(f"error: {line}", file=sys.stderr)
        return 1
    path = cells.write(out, text)
    margins = sum(line.startswith(("print margin", "print triode")) for line in text.splitlines())
    print(f"{path}: {margins} margins of {', '.join(cell['cell'] for cell in cell_list)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
