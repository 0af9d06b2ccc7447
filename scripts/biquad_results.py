#!/usr/bin/env python3
"""Results tables of the biquad rows, one column per corner, and of its sampled rows, from the spec values and the report of a sign-off run."""

import argparse
import csv
import json
import math
import re
import sys
from collections import Counter
from pathlib import Path

from ophel_sizer.notes import NoteError, replace_between, table_row

VALUES = Path("build/signoff/biquad/spec/values.csv")
REPORT = Path("build/signoff/biquad/report.json")
CORNERS = ("tt", "ss", "ff")
COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "layout")
ROWS = {  # name: number format
    "tuning_low": ".3f",
    "tuning_high": ".3f",
    "q_1mhz": ".3f",
    "supply_current": ".1f",
    "startup_tail": ".4f",
    "startup_ib": ".4f",
    "startup_levels": ".5f",
    "code_step": ".2f",
    "quiet": ".4f",
    "lp_thd": ".1f",
    "dynamic_range": ".1f",
    "ap_ripple": ".3f",
    "supply_current_2mhz": ".1f",
    "lp_thd_low": ".1f",
}
SAMPLED = {  # name: number format
    "f0_sigma": ".4f",
    "q_mismatch": ".3f",
}
STRETCH_FORMAT = ".4g"
STRETCH_PREFIX = "biquad_"
BEGIN = "<!-- biquad results begin -->"
END = "<!-- biquad results end -->"

SAMPLE = re.compile(r"^(\S+) sample ([1-9][0-9]*)$")
STATISTIC = re.compile(r"^(\S+), (.+) of ([1-9][0-9]*) samples$")
LIMIT = re.compile(r"\((no limit|at (?:least|most) [^()]*)\) at ")
STRETCH = re.compile(r"^stretch row (\S+), (measured|met|missed|not measured)( on the schematic)?: (.*)$")
WORDS = {"pass": "met", "fail": "missed", "error": "error"}
VERDICTS = ("PASS", "OPEN", "FAIL", "PARTIAL")


def fail(text):
    raise SystemExit(f"biquad_results: {text}")


def read_values(path):
    path = Path(path)
    if not path.is_file():
        fail(f"{path} is missing")
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if table.fieldnames != COLUMNS:
            fail(f"{path} has the columns {table.fieldnames}, not {COLUMNS}")
        found, sampled = {}, {}
        for number, line in enumerate(table, 2):
            name, where = line["row"], line["where"]
            if not (name in ROWS or name in SAMPLED or name.startswith(STRETCH_PREFIX)):
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                fail(f"{path} line {number} gives {name} at {where} no number: {line['value']!r}")
            if line["netlist"] not in NETLISTS:
                fail(f"{path} line {number} gives {name} from the netlist {line['netlist']!r}, not one of {', '.join(NETLISTS)}")
            if name in SAMPLED:
                sample = read_sample(path, number, name, where)
                sample.update(value=value, unit=line["unit"], netlist=line["netlist"])
                sampled.setdefault(name, []).append(sample)
                continue
            if where not in CORNERS:
                fail(f"{path} line {number} gives {name} at {where!r}, which is not one of {', '.join(CORNERS)}")
            row = found.setdefault(name, {"values": {}, "kinds": set()})
            if where in row["values"]:
                fail(f"{path} gives {name} twice at {where}")
            row["values"][where] = value
            row["kinds"].add((line["unit"], line["netlist"]))

    for name in ROWS:
        if name not in found:
            fail(f"{path} holds no row {name}")
    for name, row in found.items():
        missing = [corner for corner in CORNERS if corner not in row["values"]]
        if missing:
            fail(f"{path} gives {name} no value at {', '.join(missing)}")
        if len(row["kinds"]) > 1:
            fail(f"{path} gives {name} in more than one unit or netlist: {sorted(row['kinds'])}")
        row["unit"], row["netlist"] = row.pop("kinds").pop()

    if sampled:
        for name in SAMPLED:
            if name not in sampled:
                fail(f"{path} holds the sampled rows {', '.join(sorted(sampled))} but no row {name}")
        for name, samples in sampled.items():
            found[name] = sampled_row(path, name, samples)
    return found


def read_sample(path, number, name, where):
    """Corner and sample number, or corner, statistic and sample count, of one line of a sampled row."""
    sample = SAMPLE.match(where)
    statistic = STATISTIC.match(where)
    if sample:
        corner, entry = sample.group(1), {"sample": int(sample.group(2)), "statistic": None}
    elif statistic:
        corner, entry = statistic.group(1), {"statistic": statistic.group(2), "samples": int(statistic.group(3))}
    else:
        fail(f"{path} line {number} gives {name} at {where!r}, "
             "which is neither 'CORNER sample K' nor 'CORNER, STATISTIC of N samples'")
    if corner not in CORNERS:
        fail(f"{path} line {number} gives {name} at {where!r}, whose corner is not one of {', '.join(CORNERS)}")
    entry["corner"] = corner
    return entry


def sampled_row(path, name, samples):
    corners = sorted({sample["corner"] for sample in samples}, key=CORNERS.index)
    if len(corners) > 1:
        fail(f"{path} gives {name} at more than one corner: {', '.join(corners)}")
    kinds = {(sample["unit"], sample["netlist"]) for sample in samples}
    if len(kinds) > 1:
        fail(f"{path} gives {name} in more than one unit or netlist: {sorted(kinds)}")
    row = {"corner": corners[0], "values": [sample["value"] for sample in samples]}
    row["unit"], row["netlist"] = kinds.pop()

    # one statistic over the samples
    if any(sample["statistic"] for sample in samples):
        if len(samples) > 1:
            fail(f"{path} gives {name} {len(samples)} lines, though a statistic over the samples takes exactly one")
        row.update(statistic=samples[0]["statistic"], samples=samples[0]["samples"])
        return row

    # every sample, numbered from 1
    numbers = Counter(sample["sample"] for sample in samples)
    repeated = sorted(number for number, count in numbers.items() if count > 1)
    if repeated:
        fail(f"{path} gives {name} sample {repeated[0]} more than once")
    missing = [number for number in range(1, max(numbers) + 1) if number not in numbers]
    if missing:
        fail(f"{path} gives {name} no sample {', '.join(map(str, missing))} among samples 1 to {max(numbers)}")
    row.update(statistic=None, samples=len(samples))
    return row


def read_report(path):
    """Verdict, and the limit and status of every row that the spec check judged or noted."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path} is missing")
    judged = {}
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        spec = report["checks"]["spec"]
        for item in spec["items"]:
            limit = LIMIT.search(item["text"])
            judged[item["name"]] = {"limit": limit.group(1) if limit else None, "stretch": False,
                                    "status": WORDS[item["status"]] + ", pending" * ("pending" in item)}
        for note in spec["notes"]:
            match = STRETCH.match(note)
            if match:
                name, word, schematic, text = match.groups()
                limit = LIMIT.search(text)
                judged[name] = {"limit": limit.group(1) if limit else None, "stretch": True,
                                "schematic": bool(schematic), "status": f"{word} (stretch)"}
    except (ValueError, KeyError, TypeError) as error:
        fail(f"{path} is not a sign-off report with a verdict and a spec check ({error!r})")
    if verdict not in VERDICTS:
        fail(f"{path} gives the verdict {verdict!r}, not one of {', '.join(VERDICTS)}")
    return verdict, judged


def judgement(name, row, judged, path):
    """The report's entry for this row on the netlist that its values came from."""
    entry = judged.get(name)
    if entry is None or not entry["stretch"]:
        key = f"{name}/schematic" if row["netlist"] == "schematic" else name
        entry = judged.get(key)
        if entry is None:
            fail(f"{path} judges no item {key}, though the values of {name} are from the {row['netlist']}")
    elif entry["schematic"] != (row["netlist"] == "schematic"):
        fail(f"{path} notes {name} {'on' if entry['schematic'] else 'off'} the schematic, "
             f"though its values are from the {row['netlist']}")
    if entry["limit"] is None:
        fail(f"{path} gives {name} no limit, so it was not measured in that run")
    return entry


def table(rows, verdict, judged, run, report_path):
    names = list(ROWS) + sorted(name for name in rows if name not in ROWS and name not in SAMPLED)
    lines = [f"<!-- Generated by scripts/biquad_results.py from {run}. Do not edit. -->",
             table_row(["Row", *CORNERS, "Unit", "Limit", "Netlist", "Status"]), "|---" * (len(CORNERS) + 5) + "|"]
    for name in names:
        row = rows[name]
        entry = judgement(name, row, judged, report_path)
        cells = [format(row["values"][corner], ROWS.get(name, STRETCH_FORMAT)) for corner in CORNERS]
        lines.append(table_row([f"`{name}`", *cells, row["unit"], entry["limit"], row["netlist"], entry["status"]]))

    sampled = [name for name in SAMPLED if name in rows]
    if sampled:
        lines += ["", table_row(["Row", "Corner", "Samples", "Statistic", "Figure", "Unit", "Limit", "Netlist", "Status"]),
                  "|---" * 9 + "|"]
    for name in sampled:
        row = rows[name]
        entry = judgement(name, row, judged, report_path)
        least, greatest = (format(value, SAMPLED[name]) for value in (min(row["values"]), max(row["values"])))
        figure = f"{least} to {greatest}" if row["statistic"] is None else least
        lines.append(table_row([f"`{name}`", row["corner"], str(row["samples"]), row["statistic"] or "every sample", figure,
                           row["unit"], entry["limit"], row["netlist"], entry["status"]]))
    lines += ["", f"The run ended SIGNOFF {verdict}."]
    return "\n".join(lines) + "\n"


def replace(note, text):
    try:
        replace_between(note, BEGIN, END, text)
    except NoteError as error:
        fail(str(error))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, metavar="TEXT", help="the run that made the figures (its command and commit)")
    parser.add_argument("--values", default=VALUES, help=f"spec values of the run (default {VALUES})")
    parser.add_argument("--report", default=REPORT, help=f"report of the run (default {REPORT})")
    parser.add_argument("--write", metavar="NOTE", help="replace the text between the result markers of NOTE")
    arguments = parser.parse_args(argv)

    # The run label goes into an HTML comment, which a newline or "-->" would break open.
    if "\n" in arguments.run or "-->" in arguments.run or not arguments.run.strip():
        fail(f"--run {arguments.run!r} must name the run on one line without '-->'")

    rows = read_values(arguments.values)
    verdict, judged = read_report(arguments.report)
    text = table(rows, verdict, judged, arguments.run.strip(), arguments.report)
    if arguments.write:
        replace(arguments.write, text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
