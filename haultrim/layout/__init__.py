from pathlib import Path

from haultrim import kits, netlist, record
from haultrim.layout import comparator, dac, devices, floorplan, magic, script, trim
from haultrim.layout.routing import RAILS, MosRow, Plan, place

FLOORPLANS = {"ht_comparator": comparator, "ht_dac": dac}


def floorplan_of(cell):
    if cell not in FLOORPLANS:
        raise RuntimeError(f"no layout floorplan for cell {cell}")
    return FLOORPLANS[cell]


def rows(cell, sizes):
    return floorplan.rows(cell, sizes, floorplan_of(cell).FLOORPLAN)


def build(cell, kit, out_folder):
    """Write CELL.tcl, run it in Magic and leave CELL.mag and CELL.gds in out_folder. Returns the files written."""
    if cell in netlist.BLOCKS:
        return trim.build(cell, kit, out_folder)
    setup = kits.get(kit).drawn()
    sizes = record.load(kit, cell)
    built = rows(cell, sizes)
    folder = Path(out_folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Magic loads a cell from disk before it draws one, so stale cells of an earlier build go first.
    for stale in [*folder.glob(f"{cell}.*"), *folder.glob(f"{cell}_*")]:
        stale.unlink()

    # MEASURE THE DEVICES
    variants = {item.variant for row in built if isinstance(row, MosRow) for item in [*row.segments, *row.aside]}
    drawn = [devices.Drawn(variant, setup) for variant in variants]
    probe = folder / f"{cell}_devices.tcl"
    probe.write_text(magic.wrap(script.devices_only(cell, drawn)))
    magic.run(kit, probe, folder)
    shapes = devices.measure(folder / f"{cell}_devices.gds", cell, variants, setup.layers)

    # PLACE, ROUTE AND DRAW
    nets = floorplan_of(cell)
    plan = place(Plan(built, shapes, nets.PAIRS, nets.CENTRE, RAILS["n"], twins=getattr(nets, "TWINS", False),
                       even_stubs=getattr(nets, "EVEN_STUBS", False)))
    tcl = folder / f"{cell}.tcl"
    tcl.write_text(magic.wrap(script.text(cell, plan, drawn, netlist.PORTS[cell])))
    magic.run(kit, tcl, folder)

    written = [tcl, folder / f"{cell}.mag", folder / f"{cell}.gds"]
    for path in written[1:]:
        if not path.is_file():
            raise RuntimeError(f"Magic finished without writing {path}")
    for stale in [probe, folder / f"{cell}_devices.gds", folder / f"{cell}_devices.mag",
                  folder / f"{cell}_devices.log"]:
        stale.unlink(missing_ok=True)
    return written
