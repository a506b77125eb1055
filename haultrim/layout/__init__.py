from pathlib import Path

from haultrim import kits, netlist, record
from haultrim.layout import comparator, devices, magic, script
from haultrim.layout.routing import MosRow, Plan, place


def build(cell, kit, out_folder):
    """Write CELL.tcl, run it in Magic and leave CELL.mag and CELL.gds in out_folder. Returns the files written."""
    setup = kits.get(kit).drawn()
    sizes = record.load(kit, cell)
    rows = comparator.rows(cell, sizes)
    folder = Path(out_folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Magic loads a cell from disk before it draws one, so stale cells of an earlier build go first.
    for stale in [*folder.glob(f"{cell}.*"), *folder.glob(f"{cell}_*")]:
        stale.unlink()

    # MEASURE THE DEVICES
    variants = {segment.variant for row in rows if isinstance(row, MosRow) for segment in row.segments}
    drawn = [devices.Drawn(variant, setup) for variant in variants]
    probe = folder / f"{cell}_devices.tcl"
    probe.write_text(magic.wrap(script.devices_only(cell, drawn)))
    magic.run(kit, probe, folder)
    shapes = devices.measure(folder / f"{cell}_devices.gds", cell, variants, setup.layers)

    # PLACE, ROUTE AND DRAW
    plan = place(Plan(rows, shapes, comparator.PAIRS, comparator.CENTRE, comparator.RAILS["n"]))
    tcl = folder / f"{cell}.tcl"
    tcl.write_text(magic.wrap(script.text(cell, plan, drawn, netlist.PORTS[cell])))
    magic.run(kit, tcl, folder)

    written = [tcl, folder / f"{cell}.mag", folder / f"{cell}.gds"]
    for path in written[1:]:
        if not path.is_file():
            raise RuntimeError(f"Magic finished without writing {path}")
    for stale in [probe, folder / f"{cell}_devices.gds", folder / f"{cell}_devices.mag", folder / f"{cell}_devices.log"]:
        stale.unlink(missing_ok=True)
    return written
