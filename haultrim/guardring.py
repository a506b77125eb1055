from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from haultrim import kits

# SKY130 GDS LAYERS
LAYERS = kits.get("sky130").drawn().layers
DIFF = LAYERS["diff"]
TAP = LAYERS["tap"]
POLY = LAYERS["poly"]
NWELL = LAYERS["nwell"]
PSDM = LAYERS["psdm"]
NSDM = LAYERS["nsdm"]
LICON = LAYERS["licon"]
LI = LAYERS["li"]

GDS_HEADER = b"\x00\x06\x00\x02"  # HEADER record, length 6, two-byte integer
SIDES = ("left", "right", "bottom", "top")
LISTED = 5  # outside gates named in the report


class GuardRingError(RuntimeError):
    pass


@dataclass
class Ring:
    box: tuple  # um: left, bottom, right, top
    gates: int
    contacts: dict  # licon per side


@dataclass
class Result:
    gds: str
    cell: str
    gates: int
    rings: list = field(default_factory=list)
    outside: list = field(default_factory=list)  # um, centre of each gate outside every ring
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems and any(ring.gates for ring in self.rings)

    def report(self):
        verdict = "PASS" if self.passed else "FAIL"
        lines = [f"guardring {self.cell} in {self.gds}: {verdict}"]
        for number, ring in enumerate(self.rings, 1):
            left, bottom, right, top = ring.box
            contacts = ", ".join(f"{side} {ring.contacts[side]}" for side in SIDES)
            lines.append(
                f"  ring {number}: ({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f}) um, "
                f"{ring.gates} of {self.gates} gates inside, licon {contacts}"
            )
        lines += [f"  {problem}" for problem in self.problems]
        return "\n".join(lines)


def check(gds_path, cell="ht_comparator"):
    path = Path(gds_path)
    layout = _read(path)
    top = layout.cell(cell)
    if top is None:
        names = sorted(each.name for each in layout.top_cells())
        raise GuardRingError(f"{path}: no cell {cell} (top cells: {', '.join(names) or 'none'})")

    def shapes(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    gates = (shapes(POLY) & shapes(DIFF)).merged()
    if gates.is_empty():
        raise GuardRingError(f"{path}: cell {cell} has no gate (poly over diff), nothing to enclose")

    substrate_tap = (shapes(TAP) & shapes(PSDM)) - shapes(NSDM) - shapes(NWELL)
    contacts = shapes(LICON).inside(shapes(LI))
    dbu = layout.dbu
    result = Result(gds=str(path), cell=cell, gates=gates.count())

    # CLOSED RINGS
    if substrate_tap.is_empty():
        result.problems.append("no substrate tap (tap and psdm outside nwell)")
        rings = []
    else:
        rings = [polygon for polygon in substrate_tap.each_merged() if polygon.holes() > 0]
        if not rings:
            pieces = substrate_tap.count()
            noun = "piece" if pieces == 1 else "pieces"
            result.problems.append(f"ring open: the substrate tap forms {pieces} {noun} and none encloses a hole")

    # GATES PER RING
    enclosed = db.Region()
    for polygon in rings:
        holes = _holes(polygon)
        inside = gates.inside(holes).count()
        if inside == 0:
            continue
        enclosed += holes
        counts = _contacts_per_side(polygon, contacts)
        result.rings.append(Ring(_um(polygon.bbox(), dbu), inside, counts))
        bare = [side for side in SIDES if counts[side] == 0]
        if bare:
            noun = "side" if len(bare) == 1 else "sides"
            number = len(result.rings)
            result.problems.append(f"ring {number} has no licon on its {' and '.join(bare)} {noun}")

    if rings and not result.rings:
        largest = max(rings, key=lambda polygon: polygon.bbox().area())
        result.rings.append(Ring(_um(largest.bbox(), dbu), 0, _contacts_per_side(largest, contacts)))

    # GATES OUTSIDE
    outside = gates.not_inside(enclosed)
    for polygon in outside.each():
        centre = polygon.bbox().center()
        result.outside.append((centre.x * dbu, centre.y * dbu))
    result.outside.sort(key=lambda point: (point[1], point[0]))
    if result.outside:
        listed = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in result.outside[:LISTED])
        more = ", ..." if len(result.outside) > LISTED else ""
        result.problems.append(f"{len(result.outside)} of {result.gates} gates outside every ring, at "
                               f"{listed}{more} um")
    return result


def _read(path):
    if not path.is_file():
        raise GuardRingError(f"{path}: no such file")
    with path.open("rb") as stream:
        header = stream.read(len(GDS_HEADER))
    if header != GDS_HEADER:
        raise GuardRingError(f"{path}: not a GDS stream (no HEADER record at the start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardRingError(f"{path}: unreadable GDS ({error})") from error
    return layout


def _holes(polygon):
    holes = db.Region()
    for index in range(polygon.holes()):
        holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return holes.merged()


def _contacts_per_side(polygon, contacts):
    # Each side is the part of the ring level with the hole, so the corners
    # count for no side and a contact in a corner does not cover a bare side.
    ring = db.Region(polygon)
    outer = polygon.bbox()
    inner = _holes(polygon).bbox()
    sides = {
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top": db.Box(inner.left, inner.top, inner.right, outer.top),
    }
    return {side: contacts.overlapping(ring & db.Region(box)).count() for side, box in sides.items()}


def _um(box, dbu):
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
