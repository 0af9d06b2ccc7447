#!/usr/bin/env python3
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ophel_sizer import cellnet

# DRAWN LAYERS
DRAWN = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# Magic writes every label's text on purpose 5 and only a box on the pin
# purpose 16. Text on 16 is still read, because other writers put it there.
LABEL_PURPOSES = (5, 16)
LABELLED = ("poly", "li1", "met1", "met2", "met3", "met4", "met5")

STACK = (
    ("licon", "li1"),
    ("li1", "mcon"),
    ("mcon", "met1"),
    ("met1", "via"),
    ("via", "met2"),
    ("met2", "via2"),
    ("via2", "met3"),
    ("met3", "via3"),
    ("via3", "met4"),
    ("met4", "via4"),
    ("via4", "met5"),
)

ENCLOSURE_FAULT = "not enclosed by a closed guard ring"


class CheckFailure(Exception):
    pass


@dataclass
class Label:
    text: str
    layer: str
    point: db.Point


@dataclass
class Transistor:
    gate: str
    region: db.Region
    where: str


@dataclass
class Ring:
    holes: list
    net: object


# INPUTS
def read_netlist(path):
    try:
        cell = cellnet.load(path)
    except cellnet.CellNetError as error:
        raise CheckFailure(str(error)) from None
    rings = cell.get("rings")
    if not isinstance(rings, list) or not rings:
        raise CheckFailure(f"{path}: rings: no guard ring to check")
    for i, ring in enumerate(rings):
        gates = ring.get("gates")
        if not isinstance(gates, list) or not gates or not all(isinstance(net, str) and net for net in gates):
            raise CheckFailure(f"{path}: rings[{i}].gates: must be a non-empty list of net names")
        if not isinstance(ring.get("net"), str):
            raise CheckFailure(f"{path}: rings[{i}].net: must be a net name")
    return cell


def read_layout(path, cell_name):
    if not path.is_file():
        raise CheckFailure(f"cannot read GDS {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CheckFailure(f"cannot read GDS {path}: {error}") from None
    top = layout.cell(cell_name)
    if top is None:
        names = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise CheckFailure(f"{path}: no cell named {cell_name} (top cells: {names})")
    return layout, top


def top_labels(layout, top):
    labels = []
    for name in LABELLED:
        number = DRAWN[name][0]
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                labels.append(Label(shape.text.string, name, shape.text.trans.disp))
    return labels


# EXTRACTION
def microns(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) um"


def inner_point(polygon):
    for piece in polygon.decompose_convex():
        points = list(piece.each_point())
        point = db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))
        if polygon.inside(point):
            return point
    raise CheckFailure(f"cannot find a point inside the tap polygon {polygon}")


def extract(layout, top):
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (number, purpose) in DRAWN.items():
        index = layout.find_layer(number, purpose)
        if index is None:
            index = layout.layer(number, purpose)
        layers[name] = l2n.make_polygon_layer(index, name)

    # Devices
    gate = layers["poly"] & layers["diff"]
    source_drain = layers["diff"] - layers["poly"]
    l2n.register(gate, "gate")
    l2n.register(source_drain, "source_drain")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"), {"SD": source_drain, "G": gate, "P": layers["poly"]})

    # Connectivity
    for name in ("tap", "poly") + tuple(upper for _, upper in STACK):
        l2n.connect(layers[name])
    l2n.connect(source_drain)
    l2n.connect(source_drain, layers["licon"])
    l2n.connect(layers["tap"], layers["licon"])
    l2n.connect(layers["poly"], layers["licon"])
    for lower, upper in STACK:
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CheckFailure(f"extraction of {top.name} gave no circuit")
    return l2n, layers, circuit


def transistors(layout, l2n, circuit, gate_nets):
    found = []
    for device in circuit.each_device():
        kind = device.device_class()
        net = device.net_for_terminal(kind.terminal_id("G"))
        if net is None or net.cluster_id not in gate_nets:
            continue
        region = db.Region()
        for terminal in ("S", "G", "D"):
            terminal_id = kind.terminal_id(terminal)
            terminal_net = device.net_for_terminal(terminal_id)
            for reference in terminal_net.each_terminal():
                if reference.device().id() == device.id() and reference.terminal_id() == terminal_id:
                    for shapes in l2n.shapes_of_terminal(reference).values():
                        region += shapes
        region.merge()
        center = region.bbox().center()
        found.append((center.x, center.y, Transistor(gate_nets[net.cluster_id], region, microns(layout, center))))
    return [transistor for _, _, transistor in sorted(found, key=lambda item: item[:2])]


def guard_rings(l2n, layers):
    rings = []
    p_tap = (layers["tap"] & layers["psdm"]).merged(True, 0)
    for polygon in p_tap.each():
        if polygon.holes() == 0:
            continue
        holes = [db.Region(db.Polygon(list(polygon.each_point_hole(i)))) for i in range(polygon.holes())]
        net = l2n.probe_net(layers["tap"], inner_point(polygon))
        rings.append(Ring(holes, net))
    return rings


# CHECK
def nets_of_labels(l2n, layers, labels):
    named = {}
    stray = []
    for label in labels:
        net = l2n.probe_net(layers[label.layer], label.point)
        if net is None:
            stray.append(label)
            continue
        named.setdefault(label.text, {})[net.cluster_id] = net
    return named, stray


def describe_net(net, names_of_net):
    if net is None:
        return "no net"
    names = sorted(names_of_net.get(net.cluster_id, ()))
    if not names:
        return "no labelled net"
    return "net " + ", ".join(names)


def check_ring(layout, gds, ring_entry, named, stray, found_rings, l2n, circuit):
    net_name = ring_entry["net"]
    gates = ring_entry["gates"]

    if net_name not in named:
        on_nothing = [label for label in stray if label.text == net_name]
        if on_nothing:
            return [], f"label {net_name} in {gds} lies on no {on_nothing[0].layer} shape", 0
        return [], f"{gds} has no label {net_name} in the top cell {circuit.name}", 0

    gate_nets = {}
    for gate in gates:
        if gate not in named:
            return [], f"gate net {gate} has no label on a conductor in the top cell {circuit.name}", 0
        for cluster_id in named[gate]:
            gate_nets[cluster_id] = gate

    devices = transistors(layout, l2n, circuit, gate_nets)
    if not devices:
        return [], f"no transistor has its gate on {', '.join(gates)}", 0

    names_of_net = {}
    for text, nets in named.items():
        for cluster_id in nets:
            names_of_net.setdefault(cluster_id, set()).add(text)
    tied = set(named[net_name])

    misses = []
    for device in devices:
        enclosing = [ring for ring in found_rings if any((device.region - hole).is_empty() for hole in ring.holes)]
        if not enclosing:
            misses.append(f"transistor at {device.where} with gate {device.gate} is {ENCLOSURE_FAULT}")
            continue
        if not any(ring.net is not None and ring.net.cluster_id in tied for ring in enclosing):
            seen = " and ".join(sorted({describe_net(ring.net, names_of_net) for ring in enclosing}))
            misses.append(
                f"the guard ring around the transistor at {device.where} with gate {device.gate} "
                f"is not tied to {net_name} but to {seen}"
            )

    if misses:
        more = f" (and {len(misses) - 1} more)" if len(misses) > 1 else ""
        return [f"  {miss}" for miss in misses], misses[0] + more, len(devices)
    return [], None, len(devices)


def run(gds, netlist):
    cell = read_netlist(netlist)
    layout, top = read_layout(gds, cell["cell"])
    labels = top_labels(layout, top)
    l2n, layers, circuit = extract(layout, top)
    named, stray = nets_of_labels(l2n, layers, labels)
    found_rings = guard_rings(l2n, layers)

    lines = [f"guard ring check of {gds} (cell {top.name}) against {netlist}"]
    reasons = []
    for i, ring_entry in enumerate(cell["rings"]):
        title = ring_entry.get("name") or f"rings[{i}]"
        details, problem, count = check_ring(layout, gds, ring_entry, named, stray, found_rings, l2n, circuit)
        lines += details
        if problem:
            lines.append(f"{title}: fail, {problem}")
            reasons.append(f"{title}: {problem}")
        else:
            summary = "1 transistor lies" if count == 1 else f"{count} transistors lie"
            lines.append(
                f"{title}: pass, {summary} inside a closed p+ tap ring tied to {ring_entry['net']} "
                f"(gates on {', '.join(ring_entry['gates'])})"
            )
    return lines, reasons


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: guard_ring_check.py GDS NETLIST_JSON", file=sys.stderr)
        print("GUARD RING FAIL: expected a GDS file and a cell netlist JSON")
        return 2

    gds, netlist = Path(args[0]), Path(args[1])
    try:
        lines, reasons = run(gds, netlist)
    except CheckFailure as error:
        lines, reasons = [], [str(error)]
    except Exception as error:
        lines, reasons = [], [f"error while checking {gds} against {netlist}: {type(error).__name__}: {error}"]

    for line in lines:
        print(line)
    if reasons:
        print(f"GUARD RING FAIL: {reasons[0]}" + (f" ({len(reasons) - 1} more rings failed)" if len(reasons) > 1 else ""))
        return 1
    print("GUARD RING PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
