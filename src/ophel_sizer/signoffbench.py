"""Runs a biquad deck as a signoff command, on the models and cells that signoff gives."""

import argparse
import os
import re
import sys
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parents[2]
DUT = ROOT / "benches" / "biquad_dut.spice"
LINKS = ("benches", "build")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class BenchError(ValueError):
    pass


def signoff_deck(text, header, netlist):
    """The deck with its DUT include replaced by signoff's header and netlist and the schematic DUT less its includes of build/.

    signoff's netlist holds cfta1 and cfta2 as extracted, ahead of the schematic copies that come
    with the block, and ngspice keeps the first definition, so the block runs on the extracted cells.
    """
    title, _, rest = text.partition("\n")
    head, control, tail = rest.partition("\n.control\n")
    if not control:
        raise BenchError("the deck has no .control block")
    lines = [line for line in head.splitlines() if line.strip() and not line.startswith("*")]
    if len(lines) != 1 or not INCLUDE.match(lines[0]):
        raise BenchError("the deck must hold nothing before .control but the include of its DUT, which is replaced")
    dut = [line for line in DUT.read_text().splitlines() if line.strip() and not line.startswith("*")
           and not built_include(line)]
    note = f"* written by python -m ophel_sizer.signoffbench, the DUT of {DUT.relative_to(ROOT)} over signoff's cells"
    return "\n".join([title, note, f".include {header}", f".include {netlist}", *dut, "", ".control", tail])


def built_include(line):
    match = INCLUDE.match(line)
    return bool(match) and match.group(1).startswith("build/")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", help="a biquad deck whose only line before .control includes its DUT")
    args = parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set: signoff runs this as a bench command")
        deck = Path(args.deck)
        if not deck.is_file():
            raise BenchError(f"{deck}: no such deck")
        text = signoff_deck(deck.read_text(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

        # The deck's includes are relative to the project's root, which the run folder links to.
        folder = Path(os.environ["SIGNOFF_DIR"])
        for name in LINKS:
            link = folder / name
            if not link.is_symlink():
                link.symlink_to(ROOT / name)
        result = spice.run(text, folder, name=deck.stem)
    except (BenchError, spice.SpiceError) as error:
        print(f"signoffbench: {error}", file=sys.stderr)
        return 1
    print(result.log)
    return 0


if __name__ == "__main__":
    sys.exit(main())
