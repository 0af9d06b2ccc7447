import argparse
import json
import sys
from pathlib import Path

from ophel_sizer import equations, lookup, spice, tables

SLICE = tables.ROOT / "tests" / "cases" / "tables" / "tt.npz"
SLICE_DEVICES = tables.DEVICES
SLICE_LENGTHS = (0.5, 1.0, 2.0)
SLICE_VDS = (0.4, 0.6)
SLICE_VSB = (0.15, 0.35)


def command_tables(args):
    names = args.corner or tables.table_corners()
    tables.build_all(names, args.folder)


def command_slice(args):
    table = tables.load(args.source)
    path = tables.cut(table, args.out, SLICE_DEVICES, SLICE_LENGTHS, SLICE_VDS, SLICE_VSB)
    print(f"wrote {path}")


def command_look_up(args):
    value = lookup.look_up(args.device, args.corner, args.quantity, l=args.l, vds=args.vds, vsb=args.vsb,
                           gm_id=args.gm_id, vgs=args.vgs, folder=args.folder)
    print(f"{args.quantity} = {value:.6g}")


def command_tables_doc(args):
    from ophel_sizer import tabledoc
    for path in tabledoc.write(args.folder, args.doc):
        print(f"wrote {path}")


def command_outputs(args):
    block = equations.read_netlist(args.netlist)
    data = equations.table(equations.analyse(block, ideal=not args.nonideal))
    print(json.dumps(data, indent=2) if args.json else equations.text_table(data))


def command_sizing_doc(args):
    from ophel_sizer import sizingdoc
    try:
        print(f"wrote {sizingdoc.write(args.out)}")
    except sizingdoc.DocError as error:
        print(f"error: {error}", file=sys.stderr)
        raise SystemExit(1) from None


def command_equations_doc(args):
    from ophel_sizer import paper
    print(f"wrote {paper.write(args.out)}")


def parser():
    top = argparse.ArgumentParser(prog="ophel-sizer", epilog="also: size, predict and check-predictions, "
                                  "each with its own --help")
    commands = top.add_subparsers(dest="command", required=True)

    build = commands.add_parser("tables", help="build the device tables, one ngspice process a corner")
    build.add_argument("--corner", action="append", help="one corner (repeat for more); default: every corner")
    build.add_argument("--folder", type=Path, default=tables.FOLDER)
    build.set_defaults(run=command_tables)

    cut = commands.add_parser("tables-slice", help="cut the unit-test slice from a built table")
    cut.add_argument("--source", type=Path, default=tables.FOLDER / "tt.npz")
    cut.add_argument("--out", type=Path, default=SLICE)
    cut.set_defaults(run=command_slice)

    query = commands.add_parser("look-up", help="one quantity at gm/ID or VGS")
    query.add_argument("device")
    query.add_argument("corner")
    query.add_argument("quantity", choices=list(lookup.QUANTITIES))
    query.add_argument("--l", type=float, required=True)
    query.add_argument("--vds", type=float, required=True)
    query.add_argument("--vsb", type=float, default=0.0)
    bias = query.add_mutually_exclusive_group(required=True)
    bias.add_argument("--gm-id", type=float)
    bias.add_argument("--vgs", type=float)
    query.add_argument("--folder", type=Path, default=tables.FOLDER)
    query.set_defaults(run=command_look_up)

    doc = commands.add_parser("tables-doc", help="plots and doc/tables.md from the built tables")
    doc.add_argument("--folder", type=Path, default=tables.FOLDER)
    doc.add_argument("--doc", type=Path, default=tables.ROOT / "doc")
    doc.set_defaults(run=command_tables_doc)

    outputs = commands.add_parser("outputs", help="the biquad output table from the nodal analysis of a netlist")
    outputs.add_argument("--netlist", type=Path, default=equations.MODEL)
    outputs.add_argument("--nonideal", action="store_true", help="keep alpha, beta and gamma as symbols")
    outputs.add_argument("--json", action="store_true")
    outputs.set_defaults(run=command_outputs)

    sizing_note = commands.add_parser("sizing-doc", help="doc/sizing.md from the record, the predictions and the check")
    sizing_note.add_argument("--out", type=Path, default=tables.ROOT / "doc" / "sizing.md")
    sizing_note.set_defaults(run=command_sizing_doc)

    note = commands.add_parser("equations-doc", help="doc/equations.md from the netlist and the paper's equations")
    note.add_argument("--out", type=Path, default=tables.ROOT / "doc" / "equations.md")
    note.set_defaults(run=command_equations_doc)
    return top


# Commands with their own argument parsers
OWN_PARSERS = {"size": "sizing", "predict": "predict", "check-predictions": "check"}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and argv[0] in OWN_PARSERS:
        import importlib
        sys.stdout.reconfigure(line_buffering=True)
        return importlib.import_module(f"ophel_sizer.{OWN_PARSERS[argv[0]]}").main(argv[1:])
    args = parser().parse_args(argv)
    sys.stdout.reconfigure(line_buffering=True)
    try:
        args.run(args)
    except (tables.TableError, lookup.LookUpError, spice.SpiceError, equations.EquationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
