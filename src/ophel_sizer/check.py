"""Predictions of a sizing record beside the same figures from ngspice on the cell netlists, at tt."""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from ophel_sizer import cellnet, cells, equations, lookup, predict, spice, tables

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "biquad_cells.sp"
RUN_FOLDER = ROOT / "build" / "check"
CORNER = "tt"
LOWEST_CODE = 1

# figure: (relative bound, unit, what is compared)
# Gm is held tighter than the 10 % that f0 and Q get, so that a lost body-effect term (5 %) fails.
BOUNDS = {
    "gm1_1mhz_us": (0.03, "uS", "Gm of cfta1 at the 1 MHz code, z to xp_lp"),
    "gm2_1mhz_us": (0.03, "uS", "Gm of cfta2 at the 1 MHz code, z to xp"),
    "gm1_xn_1mhz_us": (0.03, "uS", "signed Gm of cfta1 at the 1 MHz code, z to xn"),
    "gm2_xn_1mhz_us": (0.03, "uS", "signed Gm of cfta2 at the 1 MHz code, z to xn"),
    "gm1_lowest_us": (0.03, "uS", "Gm of cfta1 at code 1"),
    "gm2_lowest_us": (0.03, "uS", "Gm of cfta2 at code 1"),
    "f0_hz": (0.10, "Hz", "f0 at the 1 MHz code"),
    "q": (0.10, "", "Q at the 1 MHz code"),
    "noise_na": (0.30, "nA rms", "input noise of the low-pass response, 0.1 f0 to 2 f0, without the res_xhigh_po body"),
    "idd_ua": (0.10, "uA", "supply of the two cells with their ibias, no bias block"),
}
SHOWN = ("bw_hz",)


class CheckError(ValueError):
    pass


# BENCH INPUTS

def code_bits(code, prefix):
    return [f".param {prefix}{k}={code >> k & 1}" for k in range(cells.CODE_BITS)]


def levels_include(record, source="<record>"):
    """Levels, capacitors and the two codes of the bench, as SPICE parameters."""
    cells.check_record(record, source)
    if "capacitors" not in record:
        raise CheckError(f"{source}: the record has no capacitors section")
    levels = record["levels"]
    caps = record["capacitors"]
    lines = [f".param vcm_level={levels['vcm']!r}",
             f".param vref_level={levels['vref']!r}",
             f".param ibias_level={record['bias']['ibias_ua']!r}u",
             f".param c1_value={caps['c1']!r}",
             f".param c2_value={caps['c2']!r}"]
    lines += code_bits(record["transconductor"]["code_1mhz"], "is_code")
    lines += code_bits(LOWEST_CODE, "low_code")
    lines += [f".csparam low_v{k}={{low_code{k}*vdd_level}}" for k in range(cells.CODE_BITS)]
    return "\n".join(lines) + "\n"


INCLUDES = {"kit": "build/spice/kit.spice", "cfta1": "build/xschem/cfta1.spice", "cfta2": "build/xschem/cfta2.spice",
            "levels": "build/spice/biquad_levels.spice"}


def bench_deck(paths, bench=BENCH):
    """The committed bench with its includes pointed at the given files."""
    text = Path(bench).read_text()
    for key, default in INCLUDES.items():
        line = f".include {default}"
        if line not in text.splitlines():
            raise CheckError(f"{bench}: has no line '{line}'")
        text = text.replace(line, f'.include "{Path(paths[key]).resolve()}"')
    return text


def measure(record, folder, netlists=None, source="<record>", bench=BENCH):
    """The bench's figures for a record: the schematic netlists of build/xschem unless others are given."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    levels = folder / "biquad_levels.spice"
    levels.write_text(levels_include(record, source))
    kit = spice.find_kit()
    (folder / "kit.spice").write_text(kit.lib_line(tables.corner(CORNER).process) + "\n")
    paths = {"kit": folder / "kit.spice", "levels": levels}
    for name in ("cfta1", "cfta2"):
        path = Path(netlists[name]) if netlists else ROOT / INCLUDES[name]
        if not path.is_file():
            raise CheckError(f"{path}: no netlist of {name}; run make cells")
        paths[name] = path
    names = list(BOUNDS) + list(SHOWN)
    return spice.run(bench_deck(paths, bench), folder, name="biquad_cells", values=names, kit=kit).values


def cell_netlists(record, folder, source="<record>"):
    """Netlists of both cells straight from the record, for a record that has no schematics."""
    found = {}
    Path(folder).mkdir(parents=True, exist_ok=True)
    for name in ("cfta1", "cfta2"):
        cell = cells.build(record, name, source)
        path = Path(folder) / f"{name}.spice"
        path.write_text(cellnet.to_spice(cell))
        found[name] = path
    return found


# PREDICTIONS

def predicted(record, folder=None):
    """The bench's figures as the tool predicts them at tt."""
    code = record["transconductor"]["code_1mhz"]
    figures = {}
    for label, c in (("1mhz", code), ("lowest", LOWEST_CODE)):
        gms = predict.gm_pair(record, c, CORNER, folder)
        figures[f"gm1_{label}_us"] = gms["cfta1"] * 1e6
        figures[f"gm2_{label}_us"] = gms["cfta2"] * 1e6
        if label == "1mhz":
            figures["gm1_xn_1mhz_us"] = -gms["cfta1"] * 1e6
            figures["gm2_xn_1mhz_us"] = -gms["cfta2"] * 1e6
    response = predict.response(record, code, CORNER, folder)
    figures["f0_hz"] = response["f0_hz"]
    figures["q"] = response["q"]
    figures["bw_hz"] = response["bw_hz"]
    band = predict.noise(record, code, response["c1_f"], response["c2_f"], response["f0_hz"], CORNER, folder,
                         with_body=False)
    figures["noise_na"] = band["rms_a"] * 1e9
    blocks = predict.supply(record, code, CORNER, folder)
    figures["idd_ua"] = sum(v for k, v in blocks.items() if k.startswith("cfta")) * 1e6
    return figures


# COMPARISON

@dataclass
class Row:
    figure: str
    predicted: float
    measured: float
    bound: float
    unit: str
    about: str

    @property
    def error(self):
        return self.predicted / self.measured - 1

    @property
    def passed(self):
        return abs(self.error) <= self.bound


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{where} = {value!r} is not a finite number")
    return float(value)


def compare(predicted_figures, measured_figures):
    """One row for every bounded figure; a missing or unreadable figure on either side is an error."""
    rows = []
    for figure, (bound, unit, about) in BOUNDS.items():
        for side, values in (("predicted", predicted_figures), ("measured", measured_figures)):
            if figure not in values:
                raise CheckError(f"the {side} figures have no {figure}")
        p = number(predicted_figures[figure], f"predicted {figure}")
        m = number(measured_figures[figure], f"measured {figure}")
        if m == 0:
            raise CheckError(f"measured {figure} is zero, so no ratio can be judged")
        rows.append(Row(figure, p, m, bound, unit, about))
    return rows


def report(rows, extra=None):
    lines = [f"{'figure':16}{'predicted':>14}{'ngspice':>14}{'error':>9}{'bound':>8}  verdict"]
    for row in rows:
        lines.append(f"{row.figure:16}{row.predicted:14.5g}{row.measured:14.5g}{100 * row.error:8.1f}%"
                     f"{100 * row.bound:7.0f}%  {'pass' if row.passed else 'FAIL'}")
    for name, (p, m) in (extra or {}).items():
        lines.append(f"{name:16}{p:14.5g}{m:14.5g}{100 * (p / m - 1):8.1f}%{'':>8}  shown")
    failed = [row.figure for row in rows if not row.passed]
    lines.append(f"prediction check: {len(rows) - len(failed)} of {len(rows)} figures within their bounds"
                 + (f"; outside: {', '.join(failed)}" if failed else ""))
    return "\n".join(lines)


def check(record, folder=RUN_FOLDER, netlists=None, source="<record>", tables_folder=None):
    measured = measure(record, folder, netlists, source)
    figures = predicted(record, tables_folder)
    rows = compare(figures, measured)
    extra = {name: (figures[name], measured[name]) for name in SHOWN}
    return rows, report(rows, extra), figures, measured


def main(argv=None):
    top = argparse.ArgumentParser(prog="ophel-sizer check-predictions",
                                  description="the record's predictions beside ngspice on the schematic netlists")
    top.add_argument("record", type=Path)
    top.add_argument("--folder", type=Path, default=RUN_FOLDER)
    top.add_argument("--json", type=Path, help="also write both sets of figures here")
    args = top.parse_args(argv)
    try:
        record, source = cells.load_record(args.record)
        rows, text, figures, measured = check(record, args.folder, source=source)
    except (CheckError, cells.RecordError, predict.PredictError, lookup.LookUpError, tables.TableError,
            spice.SpiceError, equations.EquationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(text)
    if args.json:
        args.json.parent.mkdir(parents=True, exist_ok=True)
        args.json.write_text(json.dumps({"predicted": figures, "ngspice": measured, "commit": tables.commit(tables.DESIGN),
                                         "record": str(args.record)}, indent=1) + "\n")
    return 0 if all(row.passed for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
