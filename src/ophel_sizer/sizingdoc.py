"""doc/sizing.md from the sizing record, the hand first cut and the outputs of make predict and make check-predictions."""

import json
from pathlib import Path

import jinja2

from ophel_sizer import check, sizing, tables

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = Path(__file__).resolve().parent / "templates" / "sizing.md.j2"
RECORD = ROOT / "specs" / "biquad.json"
FIRST_CUT = ROOT / "tests" / "cases" / "first_cut.json"
PREDICTIONS = ROOT / "build" / "predict" / "biquad.json"
FIGURES = ROOT / "build" / "check" / "figures.json"
STEPS = ROOT / "build" / "specs" / "sizing.txt"

# record field: what the table calls it, and its unit
MAIN_VALUES = [
    ("bias.unit_n.current_ua", "unit tail current of one side", "uA"),
    ("bias.ibias_ua", "ibias of each cell", "uA"),
    ("transconductor.code_1mhz", "IS code of the 1 MHz setting", ""),
    ("transconductor.pair.l", "pair L (nfet_01v8_lvt, fingers of 0.42 um)", "um"),
    ("transconductor.degeneration.l", "degeneration L (res_xhigh_po_0p35)", "um"),
    ("transconductor.mirror_n.w", "NMOS output mirror W", "um"),
    ("transconductor.mirror_n.l", "NMOS output mirror L", "um"),
    ("transconductor.load_p.w", "PMOS load W", "um"),
    ("transconductor.load_p.l", "PMOS load L", "um"),
    ("bias.cascode_bias_p.w", "PMOS cascode bias diode W", "um"),
    ("bias.cascode_bias_p.l", "PMOS cascode bias diode L", "um"),
    ("bias.cascode_bias_n.w", "NMOS cascode bias diode W", "um"),
    ("bias.cascode_bias_n.l", "NMOS cascode bias diode L", "um"),
    ("follower.ib_units", "follower IB, bias units", ""),
    ("follower.input.l", "follower input L", "um"),
    ("capacitors.c1", "C1 (MIM)", "pF"),
    ("capacitors.c2", "C2 (MIM)", "pF"),
    ("bias.reference.resistor.l", "constant-gm resistor L (res_high_po_0p35)", "um"),
]


class DocError(ValueError):
    pass


def read_json(path, hint):
    path = Path(path)
    if not path.is_file():
        raise DocError(f"{path} is missing: {hint}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DocError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None


def field(record, path):
    value = record
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            return None
        value = value[key]
    return value


def shown(value, unit):
    if value is None:
        return "none"
    if unit == "pF":
        return f"{value * 1e12:.3f}"
    return f"{value:g}"


def main_values(record, first_cut):
    rows = []
    for path, label, unit in MAIN_VALUES:
        if field(record, path) is None:
            raise DocError(f"the sizing record has no {path}")
        rows.append({"label": label, "unit": unit, "record": shown(field(record, path), unit),
                     "first_cut": shown(field(first_cut, path), unit) if path != "capacitors.c1" and
                     path != "capacitors.c2" else "8.300 (ideal, biquad probe)"})
    return rows


def check_rows(figures):
    rows = []
    for figure, (bound, unit, about) in check.BOUNDS.items():
        for side in ("predicted", "ngspice"):
            if figure not in figures.get(side, {}):
                raise DocError(f"the prediction check figures have no {side} {figure}")
        p, m = figures["predicted"][figure], figures["ngspice"][figure]
        scale, shown_unit = (1e-6, "MHz") if unit == "Hz" else (1, unit)
        rows.append({"about": about, "unit": shown_unit, "predicted": p * scale if unit == "Hz" else p,
                     "ngspice": m * scale if unit == "Hz" else m, "error": 100 * (p / m - 1), "bound": 100 * bound,
                     "verdict": "pass" if abs(p / m - 1) <= bound else "FAIL"})
    return rows


def write(out=ROOT / "doc" / "sizing.md"):
    record = read_json(RECORD, "the committed sizing record")
    first_cut = read_json(FIRST_CUT, "the hand first cut")
    predictions = read_json(PREDICTIONS, "run make predict")
    figures = read_json(FIGURES, "run make check-predictions")
    if not STEPS.is_file():
        raise DocError(f"{STEPS} is missing: run make sizing")
    commits = {predictions.get("commit"), figures.get("commit")}
    if len(commits) != 1 or None in commits:
        raise DocError(f"the predictions and the check come from different or unnamed commits ({commits})")
    commit = commits.pop()
    if commit.endswith("+changes") or commit == "unknown":
        raise DocError(f"the outputs were made from a tree with uncommitted changes ({commit}); commit, then run "
                       "make predict check-predictions")
    if tables.commit(tables.DESIGN) != commit:
        raise DocError(f"the tree is at {tables.commit(tables.DESIGN)} and the outputs at {commit}")
    steps = [line.rstrip() for line in STEPS.read_text().splitlines()
             if line.strip() and not line.startswith(("wrote", "code "))]
    text = jinja2.Template(TEMPLATE.read_text(), keep_trailing_newline=True, trim_blocks=True,
                           lstrip_blocks=True).render(
        commit=commit, record=record, main_values=main_values(record, first_cut), p=predictions,
        check_rows=check_rows(figures), steps=steps, paper=sizing.paper_point(10e6, 20e-6, 10e-12), shares=sorted(predictions["noise"]["shares"].items(),
                                                                   key=lambda item: -item[1]))
    out = Path(out)
    out.write_text(text)
    return out
