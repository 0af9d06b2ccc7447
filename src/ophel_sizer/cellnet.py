"""Cell netlists: the device list that the schematic and layout generators share."""

import json
import re
import tempfile
from pathlib import Path

from ophel_sizer import spice

MOS_PINS = ("d", "g", "s", "b")
RES_PINS = ("p", "n", "b")
DEVICES = Path(__file__).resolve().parents[2] / "layout" / "devices.json"


def read_models(path=DEVICES):
    """model name: (pins, least w, least l, size step), from the file that the layout generator reads too."""
    return {model: (tuple(entry["pins"]), entry["w_min"], entry["l_min"], entry["step"])
            for model, entry in json.loads(Path(path).read_text()).items()}


MODELS = read_models()
ROW_OF = {model: entry["row"] for model, entry in json.loads(DEVICES.read_text()).items()}
NOUN = {"nmos": "an nfet", "pmos": "a pfet", "res": "a resistor"}

ROW_KINDS = ("nmos", "pmos", "res")
DIRECTIONS = ("in", "out", "inout")


class CellNetError(ValueError):
    pass


def _fail(source, field, message):
    raise CellNetError(f"{source}: {field}: {message}")


def is_mos(device):
    return MODELS[device["model"]][0] == MOS_PINS


def validate(cell, source="<cell>"):
    for key in ("cell", "ports", "devices", "rows"):
        if key not in cell:
            _fail(source, key, "missing")
    if not isinstance(cell["ports"], list) or not cell["ports"]:
        _fail(source, "ports", "must be a non-empty list of net names")

    rows = {}
    for i, row in enumerate(cell["rows"]):
        name = row.get("name")
        if not name:
            _fail(source, f"rows[{i}].name", "missing")
        if row.get("kind") not in ROW_KINDS:
            _fail(source, f"rows[{i}].kind", f"{row.get('kind')!r} is not one of {', '.join(ROW_KINDS)}")
        if name in rows:
            _fail(source, f"rows[{i}].name", f"{name} repeated")
        rows[name] = row["kind"]

    names = set()
    nets = set()
    for i, device in enumerate(cell["devices"]):
        where = f"devices[{i}]"
        name = device.get("name")
        if not name:
            _fail(source, f"{where}.name", "missing")
        where = f"devices[{i}] ({name})"
        if not re.fullmatch(r"[A-Za-z0-9_]+", name):
            _fail(source, f"{where}.name", f"{name!r} is not a usable instance name")
        if name in names:
            _fail(source, f"{where}.name", "repeated")
        names.add(name)
        model = device.get("model")
        if model not in MODELS:
            _fail(source, f"{where}.model", f"{model!r} is not a model this project draws")
        pins, w_min, l_min, step = MODELS[model]
        for field, least in (("w", w_min), ("l", l_min)):
            value = device.get(field)
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                _fail(source, f"{where}.{field}", f"{value!r} is not a number")
            if value < least - 1e-9:
                _fail(source, f"{where}.{field}", f"{value} um is below the {model} minimum of {least} um")
            if abs(value / step - round(value / step)) > 1e-6:
                _fail(source, f"{where}.{field}", f"{value} um is off the {step} um grid of {model}")
        if pins == RES_PINS and abs(device["w"] - w_min) > 1e-9:
            _fail(source, f"{where}.w", f"{device['w']} um, but {model} is drawn only at w {w_min} um")
        given = device.get("pins", {})
        if set(given) != set(pins):
            _fail(source, f"{where}.pins", f"needs exactly {', '.join(pins)}, has {', '.join(sorted(given))}")
        for pin, net in given.items():
            if not isinstance(net, str) or not net:
                _fail(source, f"{where}.pins.{pin}", f"{net!r} is not a net name")
            nets.add(net)
        row = device.get("row")
        if row not in rows:
            _fail(source, f"{where}.row", f"{row!r} is not a row of this cell")
        kind = rows[row]
        if kind != ROW_OF[model]:
            _fail(source, f"{where}.row", f"{NOUN[ROW_OF[model]]} cannot sit in the {kind} row {row}")

    for port in cell["ports"]:
        if port not in nets:
            _fail(source, "ports", f"port {port} connects to no device")
    directions = cell.get("directions")
    if not isinstance(directions, dict) or set(directions) != set(cell["ports"]):
        _fail(source, "directions", "must give exactly one direction for every port")
    for port, direction in directions.items():
        if direction not in DIRECTIONS:
            _fail(source, f"directions.{port}", f"{direction!r} is not one of {', '.join(DIRECTIONS)}")

    for i, ring in enumerate(cell.get("rings", [])):
        if ring.get("net") not in nets:
            _fail(source, f"rings[{i}].net", f"{ring.get('net')!r} connects to no device")
        for row in ring.get("rows", []):
            if row not in rows:
                _fail(source, f"rings[{i}].rows", f"{row!r} is not a row of this cell")
        for net in ring.get("gates", []):
            if net not in nets:
                _fail(source, f"rings[{i}].gates", f"{net!r} connects to no device")
    return cell


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CellNetError(f"{path}: cannot read ({error.strerror})") from None
    try:
        cell = json.loads(text)
    except json.JSONDecodeError as error:
        raise CellNetError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    return validate(cell, str(path))


def spice_line(device):
    pins = MODELS[device["model"]][0]
    nodes = " ".join(device["pins"][pin] for pin in pins)
    if is_mos(device):
        size = f"W={device['w']:g} L={device['l']:g} nf=1"
    else:
        size = f"L={device['l']:g}"  # the 0p35 subcircuits fix W
    return f"X{device['name']} {nodes} {device['model']} {size}"


def to_spice(cell):
    lines = [f".subckt {cell['cell']} {' '.join(cell['ports'])}"]
    lines += [spice_line(device) for device in cell["devices"]]
    lines.append(f".ends {cell['cell']}")
    return "\n".join(lines) + "\n"


# MODEL BINS

def bin_deck(sizes, kit):
    lines = ["* model bins", kit.lib_line("tt"), "vd d 0 0.9"]
    for i, (model, w, l) in enumerate(sizes):
        if MODELS[model][0] == MOS_PINS:
            lines.append(f"x{i} d d 0 0 {model} W={w:g} L={l:g} nf=1")
        else:
            lines.append(f"x{i} d 0 0 {model} L={l:g}")
    lines += [".control", "set num_threads=1", "op", f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bins_load(sizes, kit, folder):
    """None when every size loads a model, else the first error line of the run."""
    try:
        spice.run(bin_deck(sizes, kit), folder, name="bins", kit=kit)
    except spice.SpiceError as error:
        return str(error)
    return None


def check_bins(cell, source="<cell>", kit=None, folder=None):
    """Every distinct device size must load a model; a failing size is named by bisection."""
    try:
        kit = kit or spice.find_kit()
    except spice.KitError as error:
        raise CellNetError(f"{source}: the model bins cannot be checked: {error}") from None
    owners = {}
    for i, device in enumerate(cell["devices"]):
        owners.setdefault((device["model"], device["w"], device["l"]), i)
    sizes = sorted(owners)
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        scratch = Path(scratch)
        failure = bins_load(sizes, kit, scratch)
        if failure is None:
            return len(sizes)
        while len(sizes) > 1:
            halves = (sizes[:len(sizes) // 2], sizes[len(sizes) // 2:])
            reasons = [bins_load(half, kit, scratch) for half in halves]
            if reasons[0] is None and reasons[1] is None:
                raise CellNetError(f"{source}: both halves of the sizes load alone, "
                                   f"and together they fail ({failure})")
            k = 0 if reasons[0] is not None else 1
            sizes, failure = halves[k], reasons[k]
    model, w, l = sizes[0]
    i = owners[sizes[0]]
    raise CellNetError(f"{source}: devices[{i}] ({cell['devices'][i]['name']}).w/l: no {model} model bin "
                       f"takes W={w:g} um, L={l:g} um ({failure})")
