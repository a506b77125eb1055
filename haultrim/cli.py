import argparse
import sys

from haultrim import ROOT, kits, loop, netlist, record, spice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="haultrim")
    commands = parser.add_subparsers(dest="command", required=True)

    write = commands.add_parser("netlist", help="write a cell's SPICE netlist from its sizing record")
    write.add_argument("cell")
    write.add_argument("--kit", default="sky130", choices=kits.names())
    write.add_argument("--out", default=str(ROOT / "build" / "netlists"), help="the netlist goes to OUT/KIT/CELL.spice")

    draw = commands.add_parser("layout", help="draw a cell with Magic's device generators")
    draw.add_argument("cell")
    draw.add_argument("--kit", default="sky130", choices=kits.names())
    draw.add_argument("--out", default=str(ROOT / "build" / "layout"), help="the layout goes to OUT/KIT/CELL.gds")

    tables = commands.add_parser("characterise", help="gm/ID tables of a kit's devices at every corner")
    tables.add_argument("--kit", default="sky130", choices=kits.names())
    tables.add_argument("--out", default=str(ROOT / "build" / "tables"), help="the tables go to OUT/KIT/")
    tables.add_argument("--plots", action="store_true",
                        help="draw doc/plots from the tt tables of every kit under --out")

    hand = commands.add_parser("handcheck", help="hold the tt gm/ID tables against a hand calculation on a direct .op")
    hand.add_argument("--kit", action="append", choices=kits.names(),
                      help="kit to check (repeatable); default every kit")
    hand.add_argument("--tables", default=str(ROOT / "build" / "tables"))

    pairs = commands.add_parser("matching", help="A_VT and A_beta from a Monte Carlo of pairs")
    pairs.add_argument("--kit", default="sky130", choices=kits.names())
    pairs.add_argument("--out", default=str(ROOT / "build" / "matching"))

    sizing = commands.add_parser("size",
                                 help="size a cell from equations on the gm/ID tables, or predict a given sizing")
    cells = sizing.add_subparsers(dest="cell", required=True)
    comparator = cells.add_parser("comparator", help="the double-tail comparator, ht_comparator")
    comparator.add_argument("--kit", default="sky130", choices=kits.names())
    comparator.add_argument("--predict", metavar="RECORD", help="predict this sizing record instead of sizing")
    comparator.add_argument("--out", help="the sizing record (default build/size/KIT/ht_comparator.toml)")
    comparator.add_argument("--report", help="the report, JSON with a markdown copy beside it (default beside the "
                                             "record, or build/size/KIT/ht_comparator_prediction.json)")
    comparator.add_argument("--parasitics", default="layout", choices=["layout", "schematic"],
                            help="layout adds the wiring capacitance of the extracted SKY130 layout; "
                                 "schematic adds none")
    comparator.add_argument("--sigma", type=float, default=2.0, help="offset sigma budget at the worst corner, mV")
    comparator.add_argument("--delay", type=float, default=4.5, help="delay budget at the worst corner, ns")
    comparator.add_argument("--tables", default=str(ROOT / "build" / "tables"))
    comparator.add_argument("--matching", help="matching coefficients (default build/matching/KIT.json)")
    divider = cells.add_parser("dac", help="the M-2M divider and sign circuit, ht_dac")
    divider.add_argument("--kit", default="sky130", choices=kits.names())
    divider.add_argument("--predict", metavar="RECORD", help="predict this sizing record instead of sizing")
    divider.add_argument("--out", help="the sizing record (default build/size/KIT/ht_dac.toml)")
    divider.add_argument("--report", help="the report, JSON with a markdown copy beside it (default beside the record, "
                                          "or build/size/KIT/ht_dac_prediction.json)")
    divider.add_argument("--sigma", type=float, default=None,
                         help="current sigma limit of one ladder unit, percent; none unless given")
    divider.add_argument("--draws", type=int, default=20000, help="Monte Carlo draws of the DNL, from a fixed seed")
    divider.add_argument("--tables", default=str(ROOT / "build" / "tables"))
    divider.add_argument("--matching", help="matching coefficients (default build/matching/KIT.json)")
    versus = cells.add_parser("compare", help="compare a report's offset sigma and delay with a signoff values.csv")
    versus.add_argument("report")
    versus.add_argument("values")
    versus.add_argument("--factor", type=float, default=2.0)

    ring = commands.add_parser("guardring", help="check the substrate guard ring of a GDS")
    ring.add_argument("gds")
    ring.add_argument("--cell", default="ht_comparator")

    search = commands.add_parser("loop", help="the trim search clock by clock, from the loop model")
    search.add_argument("offset_lsb", type=float, nargs="+",
                        help="Vout above the target at word 0000, in steps of 25 mV")
    search.add_argument("--transfer", help="divider transfer, lines of WORD CURRENT_UA (default ideal steps of Iref/8)")
    search.add_argument("--comparator-offset-mv", type=float, default=0.0, help="trip point of inp - inn")

    runs = commands.add_parser("loopcheck", help="the loop model against the runs of a signoff loop bench folder")
    runs.add_argument("config", help="the signoff configuration whose loop rows the folder must hold")
    runs.add_argument("folder", help="a spec/loop folder of signoff run")
    runs.add_argument("--bench", default="loop", help="the loop bench whose rows the folder holds (default loop)")
    runs.add_argument("--transfers", metavar="DAC_FOLDER",
                      help="a spec/dac folder of the same run: the model takes each corner's measured divider and "
                           "error_lsb is compared too")
    runs.add_argument("--trips", metavar="VALUES_CSV",
                      help="the spec/values.csv of the same run, whose sourced_offset at each corner is the "
                           "comparator's trip point in the model; needed with --transfers")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlist":
            path = netlist.write(arguments.kit, arguments.cell, f"{arguments.out}/{arguments.kit}")
            print(f"haultrim: wrote {path}")
        elif arguments.command == "layout":
            from haultrim import layout
            for path in layout.build(arguments.cell, arguments.kit, f"{arguments.out}/{arguments.kit}"):
                print(f"haultrim: wrote {path}")
        elif arguments.command == "characterise":
            from haultrim import characterise
            if arguments.plots:
                written = characterise.plots(arguments.out)
            else:
                written = characterise.build(arguments.kit, arguments.out)
            for path in written:
                print(f"haultrim: wrote {path}")
        elif arguments.command == "handcheck":
            from haultrim import handcheck
            points, figures = [], []
            for kit in arguments.kit or kits.names():
                found = handcheck.check(kit, arguments.tables)
                points += found[0]
                figures += found[1]
            print(handcheck.report(points, figures))
            return 0 if handcheck.passed(points) else 1
        elif arguments.command == "matching":
            from haultrim import matching
            print(f"haultrim: wrote {matching.build(arguments.kit, arguments.out)}")
        elif arguments.command == "size":
            from haultrim.size import cli as size_cli
            return size_cli.run(arguments)
        elif arguments.command == "guardring":
            from haultrim import guardring
            result = guardring.check(arguments.gds, arguments.cell)
            print(result.report())
            return 0 if result.passed else 1
        elif arguments.command == "loop":
            transfer = loop.read_transfer(arguments.transfer) if arguments.transfer else None
            results = [loop.search(offset, transfer, arguments.comparator_offset_mv) for offset in arguments.offset_lsb]
            print("\n\n".join(loop.table(offset, result) for offset, result in zip(arguments.offset_lsb, results)))
        elif arguments.command == "loopcheck":
            transfers = loop.read_run_transfers(arguments.transfers) if arguments.transfers else None
            trips = loop.read_trips(arguments.trips) if arguments.trips else None
            expected = loop.locked_runs(arguments.config, arguments.bench)
            found = loop.compare_runs(arguments.folder, expected, transfers, trips)
            agrees = "agrees word for word"
            if transfers:
                agrees += f", error_lsb within {loop.ERROR_TOLERANCE_LSB} LSB"
            for (corner, offset), wrong in found.items():
                print(f"{corner} offset_lsb {offset:g}: " + ("; ".join(wrong) if wrong else agrees))
            return 1 if any(found.values()) else 0
    except (kits.KitError, record.RecordError, spice.SpiceError, RuntimeError, OSError, loop.LoopError) as error:
        print(f"haultrim: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
