#!/usr/bin/env python3
import functools
import os
import re
import sys
import xml.etree.ElementTree as xml
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ophel_sizer import cellnet
from ophel_sizer.spice import KIT

# KIT LAYERS
# Layer names as the kit's KLayout layer table spells them
DRAWN = (
    "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2",
    "via2", "met3", "via3", "met4", "via4", "met5", "nsdm", "psdm",
)
LABELLED = ("poly", "li1", "met1", "met2", "met3", "met4", "met5")

# Magic writes every label's text on the label purpose and only a box on the
# pin purpose. Text on the pin purpose is still read, because other writers put it there.
LABEL_PURPOSES = ("label", "pin")

STACK = (
    ("licon1", "li1"),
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
UNIT = "ABBA"
DUMMY = "D"
OTHER = "x"


class CheckFailure(Exception):
    pass


@dataclass
class Label:
    text: str
    layer: str
    point: db.Point


@dataclass
class Transistor:
    gate: object  # cluster id of the gate net, or None
    region: db.Region
    center: db.Point
    where: str


@dataclass
class Ring:
    holes: list
    net: object


def layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckFailure("PDK_ROOT is not set, so the kit's KLayout layer table cannot be found")
    return Path(root) / KIT / "libs.tech" / "klayout" / "tech" / f"{KIT}.lyp"


def read_layer_table(path):
    """Every name.purpose of a KLayout layer properties file, as (layer, datatype)."""
    if not path.is_file():
        raise CheckFailure(f"the kit's KLayout layer table {path} is missing")
    try:
        root = xml.parse(path).getroot()
    except (OSError, xml.ParseError) as error:
        raise CheckFailure(f"cannot read the kit's KLayout layer table {path}: {error}") from None

    sources = {}
    for entry in root.iter("properties"):
        name = re.match(r"\s*([\w]+\.[\w]+)\b", entry.findtext("name") or "")
        if name:
            sources.setdefault(name.group(1), set()).add((entry.findtext("source") or "").strip())

    table = {}
    for name, found in sources.items():
        numbers = {re.fullmatch(r"(\d+)/(\d+)@\d+", source) for source in found}
        if None in numbers:
            table[name] = f"{path}: {name} has the source {' or '.join(sorted(found))}, not layer/datatype"
        elif len(numbers) > 1:
            table[name] = f"{path}: {name} is listed on {' and '.join(sorted(found))}"
        else:
            match = numbers.pop()
            table[name] = (int(match.group(1)), int(match.group(2)))
    return table


def kit_layer(table, path, name):
    value = table.get(name)
    if value is None:
        raise CheckFailure(f"{path}: the kit's layer table has no {name}")
    if isinstance(value, str):
        raise CheckFailure(value)
    return value


@functools.cache
def kit_layers():
    """The drawn layers and the label layers of the kit, from its own KLayout layer table."""
    path = layer_file()
    table = read_layer_table(path)
    drawn = {name: kit_layer(table, path, f"{name}.drawing") for name in DRAWN}
    labels = {name: [kit_layer(table, path, f"{name}.{purpose}") for purpose in LABEL_PURPOSES] for name in LABELLED}
    return drawn, labels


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
        rows = ring.get("rows", [])
        if not isinstance(rows, list):
            raise CheckFailure(f"{path}: rings[{i}].rows: must be a list of row names")
        if rows and len(gates) != 2:
            raise CheckFailure(f"{path}: rings[{i}].gates: an ABBA row needs exactly two gate nets, A then B")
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
    _, label_layers = kit_layers()
    labels = []
    for name, spots in label_layers.items():
        for number, purpose in spots:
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
    drawn, _ = kit_layers()
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (number, purpose) in drawn.items():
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
    l2n.connect(source_drain, layers["licon1"])
    l2n.connect(layers["tap"], layers["licon1"])
    l2n.connect(layers["poly"], layers["licon1"])
    for lower, upper in STACK:
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CheckFailure(f"extraction of {top.name} gave no circuit")
    return l2n, layers, circuit


def transistors(layout, l2n, circuit):
    """Every extracted transistor with its gate net and drawn shapes, left to right and bottom to top."""
    references = {}
    for net in circuit.each_net():
        for reference in net.each_terminal():
            references.setdefault(reference.device().id(), []).append(reference)

    found = []
    for device in circuit.each_device():
        gate = device.net_for_terminal(device.device_class().terminal_id("G"))
        region = db.Region()
        for reference in references.get(device.id(), []):
            for shapes in l2n.shapes_of_terminal(reference).values():
                region += shapes
        region.merge()
        center = region.bbox().center()
        found.append(Transistor(gate.cluster_id if gate else None, region, center, microns(layout, center)))
    return sorted(found, key=lambda transistor: (transistor.center.x, transistor.center.y))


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


def describe_net(cluster_id, names_of_net):
    if cluster_id is None:
        return "no net"
    names = sorted(names_of_net.get(cluster_id, ()))
    if not names:
        return "no labelled net"
    return "net " + ", ".join(names)


def check_ring(gds, ring_entry, named, stray, found_rings, found_transistors, names_of_net, top_name):
    net_name = ring_entry["net"]
    gates = ring_entry["gates"]

    if net_name not in named:
        on_nothing = [label for label in stray if label.text == net_name]
        if on_nothing:
            return [], f"label {net_name} in {gds} lies on no {on_nothing[0].layer} shape", 0
        return [], f"{gds} has no label {net_name} in the top cell {top_name}", 0

    gate_nets = {}
    for gate in gates:
        if gate not in named:
            return [], f"gate net {gate} has no label on a conductor in the top cell {top_name}", 0
        for cluster_id in named[gate]:
            gate_nets[cluster_id] = gate

    devices = [device for device in found_transistors if device.gate in gate_nets]
    if not devices:
        return [], f"no transistor has its gate on {', '.join(gates)}", 0
    tied = set(named[net_name])

    misses = []
    for device in devices:
        gate = gate_nets[device.gate]
        enclosing = [ring for ring in found_rings if any((device.region - hole).is_empty() for hole in ring.holes)]
        if not enclosing:
            misses.append(f"transistor at {device.where} with gate {gate} is {ENCLOSURE_FAULT}")
            continue
        if not any(ring.net is not None and ring.net.cluster_id in tied for ring in enclosing):
            seen = " and ".join(sorted({
                describe_net(ring.net.cluster_id if ring.net else None, names_of_net) for ring in enclosing
            }))
            misses.append(
                f"the guard ring around the transistor at {device.where} with gate {gate} "
                f"is not tied to {net_name} but to {seen}"
            )

    if misses:
        more = f" (and {len(misses) - 1} more)" if len(misses) > 1 else ""
        return [f"  {miss}" for miss in misses], misses[0] + more, len(devices)
    return [], None, len(devices)


# PAIR ROWS
def units_wanted(cell, row, a_net, b_net, netlist):
    """ABBA units that the netlist puts in one row. The order and the dummies are read from the layout alone."""
    fingers = [d for d in cell["devices"] if d.get("row") == row and not d.get("dummy") and "g" in d.get("pins", {})]
    a_count = sum(1 for d in fingers if d["pins"]["g"] == a_net)
    b_count = sum(1 for d in fingers if d["pins"]["g"] == b_net)
    if a_count != b_count or a_count % 2 or not a_count:
        raise CheckFailure(
            f"{netlist}: row {row} holds {a_count} {a_net} and {b_count} {b_net} fingers, not whole ABBA units"
        )
    return a_count // 2


def layout_rows(found_transistors, pair_gates):
    """Transistors in bands of overlapping height, bottom to top, keeping the bands that hold A or B fingers."""
    bands = []
    for device in sorted(found_transistors, key=lambda t: t.region.bbox().bottom):
        box = device.region.bbox()
        if bands and box.bottom < bands[-1][0]:
            bands[-1][0] = max(bands[-1][0], box.top)
            bands[-1][1].append(device)
        else:
            bands.append([box.top, [device]])
    rows = []
    for _, members in bands:
        if any(device.gate in pair_gates for device in members):
            rows.append(sorted(members, key=lambda t: t.center.x))
    return rows


def letter(device, a_ids, b_ids, dummy_ids):
    if device.gate in a_ids:
        return "A"
    if device.gate in b_ids:
        return "B"
    if device.gate in dummy_ids:
        return DUMMY
    return OTHER


def row_problems(members, letters, units, a_net, b_net, names_of_net):
    """What is wrong with one layout row that must read a dummy, the ABBA units, a dummy."""
    problems = []
    body_start, body_end = 0, len(letters)
    if letters[0] == DUMMY:
        body_start = 1
    else:
        problems.append("no dummy at the left end")
    if len(letters) > 1 and letters[-1] == DUMMY:
        body_end -= 1
    else:
        problems.append("no dummy at the right end")

    body = letters[body_start:body_end]
    for i, found in enumerate(body, start=body_start):
        if found not in "AB":
            device = members[i]
            problems.append(
                f"finger {i + 1} from the left at {device.where} has its gate on "
                f"{describe_net(device.gate, names_of_net)}, not on {a_net} or {b_net}"
            )
            return problems

    if len(body) != len(UNIT) * units:
        problems.append(
            f"holds {body.count('A')} A ({a_net}) and {body.count('B')} B ({b_net}) fingers "
            f"where the netlist has {2 * units} of each"
        )
        return problems
    for u in range(units):
        read = body[len(UNIT) * u:len(UNIT) * (u + 1)]
        if read != UNIT:
            problems.append(f"unit {u + 1} from the left reads {read}, not {UNIT}")
            return problems
    return problems


def check_rows(cell, netlist, ring_entry, named, found_transistors, names_of_net):
    """One (title, problem or None, lines) for each row the ring lists."""
    listed = ring_entry.get("rows", [])
    if not listed:
        return []
    title = ring_entry.get("name") or "ring"
    a_net, b_net = ring_entry["gates"]
    dummy_net = ring_entry["net"]
    for net in (a_net, b_net, dummy_net):
        if net not in named:
            problem = f"cannot read the pair rows, because net {net} has no label in the top cell"
            return [(f"{title} rows", problem, [f"{title} rows: fail, {problem}"])]

    # The cell lists its rows bottom to top, as the layout stacks them.
    floorplan = [row["name"] for row in cell["rows"]]
    listed = sorted(listed, key=floorplan.index)
    a_ids, b_ids, dummy_ids = set(named[a_net]), set(named[b_net]), set(named[dummy_net])
    rows = layout_rows(found_transistors, a_ids | b_ids)
    if len(rows) != len(listed):
        problem = (f"the layout holds {len(rows)} row{'' if len(rows) == 1 else 's'} of {a_net} and {b_net} fingers, "
                   f"but the netlist lists {len(listed)} ({', '.join(listed)})")
        return [(f"{title} rows", problem, [f"{title} rows: fail, {problem}"])]

    results = []
    for row, members in zip(listed, rows):
        units = units_wanted(cell, row, a_net, b_net, netlist)
        letters = "".join(letter(device, a_ids, b_ids, dummy_ids) for device in members)
        problems = row_problems(members, letters, units, a_net, b_net, names_of_net)
        row_title = f"{title} row {row}"
        if problems:
            more = f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""
            lines = [f"  row {row} reads {letters} from left to right, starting at {members[0].where}"]
            lines += [f"  row {row}: {problem}" for problem in problems[1:]]
            lines.append(f"{row_title}: fail, {problems[0]}{more}")
            results.append((row_title, problems[0] + more, lines))
        else:
            results.append((row_title, None, [
                f"{row_title}: pass, a dummy on {dummy_net} at each end and {units} ABBA units between "
                f"(A on {a_net}, B on {b_net})"
            ]))
    return results


def run(gds, netlist):
    kit_layers()
    cell = read_netlist(netlist)
    layout, top = read_layout(gds, cell["cell"])
    labels = top_labels(layout, top)
    l2n, layers, circuit = extract(layout, top)
    named, stray = nets_of_labels(l2n, layers, labels)
    found_rings = guard_rings(l2n, layers)
    found_transistors = transistors(layout, l2n, circuit)

    names_of_net = {}
    for text, nets in named.items():
        for cluster_id in nets:
            names_of_net.setdefault(cluster_id, set()).add(text)

    lines = [f"guard ring check of {gds} (cell {top.name}) against {netlist}"]
    reasons = []
    for i, ring_entry in enumerate(cell["rings"]):
        title = ring_entry.get("name") or f"rings[{i}]"
        details, problem, count = check_ring(
            gds, ring_entry, named, stray, found_rings, found_transistors, names_of_net, top.name
        )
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

        if not ring_entry.get("rows"):
            lines.append(f"{title}: lists no rows, so no ABBA row order is checked")
        for row_title, problem, row_lines in check_rows(cell, netlist, ring_entry, named, found_transistors, names_of_net):
            lines += row_lines
            if problem:
                reasons.append(f"{row_title}: {problem}")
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
        more = f" ({len(reasons) - 1} more failed)" if len(reasons) > 1 else ""
        print(f"GUARD RING FAIL: {reasons[0]}{more}")
        return 1
    print("GUARD RING PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
