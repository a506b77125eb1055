import argparse
import sys

from haultrim import ROOT, netlist, record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="haultrim")
    commands = parser.add_subparsers(dest="command", required=True)

    write = commands.add_parser("netlist", help="write a cell's SPICE netlist from its sizing record")
    write.add_argument("cell")
    write.add_argument("--kit", default="sky130")
    write.add_argument("--out", default=str(ROOT / "build" / "netlists"))

    draw = commands.add_parser("layout", help="draw a cell with Magic's device generators")
    draw.add_argument("cell")
    draw.add_argument("--kit", default="sky130")
    draw.add_argument("--out", default=str(ROOT / "build" / "layout"))

    ring = commands.add_parser("guardring", help="check the substrate guard ring of a GDS")
    ring.add_argument("gds")
    ring.add_argument("--cell", default="ht_comparator")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlist":
            path = netlist.write(arguments.kit, arguments.cell, f"{arguments.out}/{arguments.kit}")
            print(f"haultrim: wrote {path}")
        elif arguments.command == "layout":
            from haultrim import layout
            for path in layout.build(arguments.cell, arguments.kit, arguments.out):
                print(f"haultrim: wrote {path}")
        elif arguments.command == "guardring":
            from haultrim import guardring
            result = guardring.check(arguments.gds, arguments.cell)
            print(result.report())
            return 0 if result.passed else 1
    except (record.RecordError, RuntimeError, OSError) as error:
        print(f"haultrim: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
