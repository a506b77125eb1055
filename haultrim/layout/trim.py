from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from haultrim import kits, netlist
from haultrim.layout import magic, script

# RULES AND SIZES (nm)
LEAF_CLEAR = 1270  # leaf to leaf, the widest spacing of a layer that the leaves carry (nwell)
COLUMN = 1000  # metal3 supply column in the channel between two leaves
COLUMN_SPACE = 500  # column to column, and to either leaf
METAL2_SPACE = 140
VIA_INSET = 100  # column edge to the via2 bar under it
SUPPLIES = ["vdd", "vss"]


@dataclass
class Leaf:
    name: str
    instance: str
    box: tuple  # left, bottom, right, top of all it draws, nm from its origin
    ports: dict  # port to its metal2 pin box
    metal2: db.Region = field(default_factory=db.Region)  # merged
    x: int = 0  # origin in the block
    y: int = 0

    def moved(self, box):
        left, bottom, right, top = box
        return left + self.x, bottom + self.y, right + self.x, top + self.y

    @property
    def placed(self):
        return self.moved(self.box)


@dataclass
class Wire:
    net: str
    layer: str
    box: tuple


def read(folder, name, instance, layers):
    """A leaf's extent, pin boxes and metal2, from the GDS that Magic wrote beside its .mag."""
    gds, mag = Path(folder) / f"{name}.gds", Path(folder) / f"{name}.mag"
    for path in (gds, mag):
        if not path.is_file():
            raise RuntimeError(f"the layout of leaf {name} is missing ({path}), so it must be built first "
                               "(make layout)")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(name):
        raise RuntimeError(f"{gds} holds no cell {name}")
    cell = layout.cell(name)
    scale = db.ICplxTrans(layout.dbu * 1000)

    def region(layer, recursive=True):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index) if recursive else cell.shapes(index)).transformed(scale)

    box = scale * cell.bbox()
    pins = region(layers["met2_pin"], recursive=False)
    ports = {}
    index = layout.find_layer(*layers["met2_label"])
    texts = [] if index is None else list(db.Texts(cell.shapes(index)).transformed(scale).each())
    for port in netlist.PORTS[name]:
        points = [text.position() for text in texts if text.string == port]
        found = [polygon.bbox() for polygon in pins.each() if points and polygon.bbox().contains(points[0])]
        if not found:
            raise RuntimeError(f"{gds}: port {port} of {name} has no pin on metal2 in the top cell")
        ports[port] = (found[0].left, found[0].bottom, found[0].right, found[0].top)
    return Leaf(name, instance, (box.left, box.bottom, box.right, box.top), ports, region(layers["met2"]).merged())


def arrange(leaves):
    """Leaves in a row, left to right, bottoms level, with a channel for the supply columns between neighbours."""
    channel = COLUMN_SPACE + len(SUPPLIES) * (COLUMN + COLUMN_SPACE)
    cursor = 0
    for leaf in leaves:
        leaf.x, leaf.y = cursor - leaf.box[0], -leaf.box[1]
        cursor = leaf.placed[2] + channel
    for first, second in zip(leaves, leaves[1:]):
        if _near(first.placed, second.placed, LEAF_CLEAR):
            raise RuntimeError(f"{first.name} and {second.name} come within {LEAF_CLEAR} nm of each other")


def straps(leaves):
    """Each supply port of one leaf runs along its own track into the channel, to a metal3 column that takes
    the same port of the next leaf."""
    wires = []
    for left, right in zip(leaves, leaves[1:]):
        start = left.placed[2] + COLUMN_SPACE
        for index, net in enumerate(SUPPLIES):
            x1 = start + index * (COLUMN + COLUMN_SPACE)
            x2 = x1 + COLUMN
            pins = [(left, left.moved(left.ports[net])), (right, right.moved(right.ports[net]))]
            for leaf, (pin_left, bottom, pin_right, top) in pins:
                if leaf is left:
                    wire = (pin_left, bottom, x2 - VIA_INSET // 2, top)
                else:
                    wire = (x1 + VIA_INSET // 2, bottom, pin_right, top)
                wires += [Wire(net, "m2", wire), Wire(net, "via2", (x1 + VIA_INSET, bottom, x2 - VIA_INSET, top))]
            middles = [(bottom + top) // 2 for _, (_, bottom, _, top) in pins]
            wires.append(Wire(net, "m3", (x1, min(middles) - 190, x2, max(middles) + 190)))
    _check(leaves, wires)
    return wires


def _check(leaves, wires):
    """No strap may come within metal2 spacing of another net's strap, or of a leaf's metal2 apart from the
    track it runs along."""
    metal2 = [wire for wire in wires if wire.layer == "m2"]
    for first in metal2:
        for second in metal2:
            if first.net != second.net and _near(first.box, second.box, METAL2_SPACE):
                raise RuntimeError(f"straps of {first.net} and {second.net} come within {METAL2_SPACE} nm")
    for leaf in leaves:
        shift = db.Trans(leaf.x, leaf.y)
        for wire in metal2:
            if not _near(wire.box, leaf.placed, 0):
                continue
            pin = db.Region(db.Box(*leaf.ports[wire.net])).transformed(shift)
            others = leaf.metal2.transformed(shift).not_interacting(pin)
            if not others.interacting(db.Region(db.Box(*wire.box)).sized(METAL2_SPACE)).is_empty():
                raise RuntimeError(f"strap of {wire.net} passes within {METAL2_SPACE} nm of other metal2 "
                                   f"in {leaf.name}")


def _near(first, second, space):
    return (first[0] < second[2] + space and second[0] < first[2] + space
            and first[1] < second[3] + space and second[1] < first[3] + space)


def text(cell, leaves, wires):
    um = script.um
    lines = ["drc off", "", "# PROCEDURES", script.PROCEDURES, f"load {cell} -silent", "", "# LEAVES"]
    lines += [f"place {leaf.name} {leaf.instance} {um(leaf.x)} {um(leaf.y)}" for leaf in leaves]

    lines += ["", "# SUPPLY STRAPS"]
    lines += [f"rect {wire.layer} {' '.join(um(value) for value in wire.box)}  ;# {wire.net}" for wire in wires]

    # Each port is labelled on the block's own metal2 over the first leaf pin of that name, because the
    # extraction reads net labels from the top cell only.
    lines += ["", "# PORTS"]
    for port in netlist.PORTS[cell]:
        leaf = next((leaf for leaf in leaves if port in leaf.ports), None)
        if leaf is None:
            raise RuntimeError(f"port {port} of {cell} is a port of none of its leaves")
        box = " ".join(um(value) for value in leaf.moved(leaf.ports[port]))
        lines += [f"rect m2 {box}", f"pin {port} metal2 {box}"]

    # Only the block is saved, so that the leaves' own files stay as their builds left them.
    lines += ["", "# OUTPUT", f"save {cell}", f"gds write {cell}.gds", ""]
    return "\n".join(lines)


def build(cell, kit, out_folder):
    """Place the leaves' layouts in out_folder as subcells of CELL and join their supplies. Returns the files
    written."""
    setup = kits.get(kit).drawn()
    folder = Path(out_folder)
    leaves = [read(folder, name, instance, setup.layers) for instance, name in netlist.BLOCKS[cell]]
    for stale in [*folder.glob(f"{cell}.*"), *folder.glob(f"{cell}_*")]:
        stale.unlink()

    arrange(leaves)
    wires = straps(leaves)
    tcl = folder / f"{cell}.tcl"
    tcl.write_text(magic.wrap(text(cell, leaves, wires)))
    magic.run(kit, tcl, folder)

    written = [tcl, folder / f"{cell}.mag", folder / f"{cell}.gds"]
    for path in written[1:]:
        if not path.is_file():
            raise RuntimeError(f"Magic finished without writing {path}")
    return written
