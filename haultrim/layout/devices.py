from dataclasses import dataclass

import klayout.db as db

from haultrim import kits


def snap(value_um, step=0.01):
    """Width and length on a 10 nm step, so that both halves of a gate fall on Magic's 5 nm grid."""
    return round(round(value_um / step) * step, 3)


@dataclass(frozen=True)
class Variant:
    kind: str  # n or p
    w: float  # one finger, um
    l: float
    nf: int

    @property
    def name(self):
        def text(value):
            return f"{value:g}".replace(".", "p")
        return f"{self.kind}fet_w{text(self.w)}_l{text(self.l)}_nf{self.nf}"


@dataclass(frozen=True)
class Capacitor:
    w: float  # plate, um
    l: float
    kind: str = "c"

    @property
    def name(self):
        return f"mim_w{self.w:g}_l{self.l:g}".replace(".", "p")


@dataclass(frozen=True)
class Drawn:
    """A variant with the kit's device generator that draws it."""
    variant: Variant
    setup: kits.Layout

    @property
    def name(self):
        return self.variant.name

    def tcl(self, prefix):
        space, generator = self.setup.namespace, self.setup.generators[self.variant.kind]
        cell = f"{prefix}_{self.name}"
        if isinstance(self.variant, Capacitor):
            size = f"w {self.variant.w} l {self.variant.l}"
        else:
            size = f"w {self.variant.w} l {self.variant.l} nf {self.variant.nf} {self.setup.options}"
        return [
            f"load {cell} -silent",
            "box values 0 0 0 0",
            f"{space}::{generator}_draw [dict merge [{space}::{generator}_defaults] {{{size}}}]",
        ]


def variant(device, nf=None):
    return Variant(device.kind, snap(device.w), snap(device.l), nf or device.nf)


@dataclass
class Shape:
    """Where a drawn device can be reached, in nm from the cell's origin."""
    diff: tuple  # left, bottom, right, top
    low: int  # lowest poly, diffusion, li or metal
    high: int
    strips: list  # metal1 over each source or drain contact, left to right
    pads: list  # metal1 over each gate contact, left to right

    @property
    def middle(self):
        """Height of the diffusion's centre line, on the 5 nm grid."""
        return 5 * round((self.diff[1] + self.diff[3]) / 10)

    @property
    def width(self):
        return self.diff[2] - self.diff[0]


@dataclass
class CapShape:
    """A drawn MIM capacitor, in nm from its cell's origin."""
    box: tuple  # bottom plate metal with its contact strip
    capm: tuple
    top: tuple  # metal4 over the top plate
    bottom: tuple  # metal4 strip over the bottom plate's contacts


def measure(gds, prefix, variants, layers):
    """Read each drawn device back from Magic's GDS: {Variant: Shape or CapShape}."""
    layout = db.Layout()
    layout.read(str(gds))
    scale = layout.dbu * 1000

    shapes = {}
    for each in variants:
        cell = layout.cell(f"{prefix}_{each.name}")
        if cell is None:
            raise RuntimeError(f"{gds}: Magic drew no cell {prefix}_{each.name}")

        def boxes(layer):
            index = layout.find_layer(*layer)
            if index is None:
                return []
            region = db.Region(cell.begin_shapes_rec(index)).merged()
            return [tuple(round(value * scale) for value in (box.left, box.bottom, box.right, box.top))
                    for box in (polygon.bbox() for polygon in region.each())]

        if isinstance(each, Capacitor):
            shapes[each] = _capacitor(f"{prefix}_{each.name}", boxes, layers)
            continue

        diffusion = boxes(layers["diff"])
        if len(diffusion) != 1:
            raise RuntimeError(f"{prefix}_{each.name}: expected one diffusion, found {len(diffusion)}")
        diff = diffusion[0]
        metal = sorted(boxes(layers["met1"]))
        strips = [box for box in metal if box[3] <= diff[3]]
        pads = [box for box in metal if box[1] > diff[3]]
        if len(strips) != each.nf + 1 or len(pads) != each.nf:
            raise RuntimeError(f"{prefix}_{each.name}: found {len(strips)} contact strips and {len(pads)} gate pads "
                               f"for {each.nf} fingers")
        drawn = [box for name in ("diff", "poly", "li", "met1") for box in boxes(layers[name])]
        shapes[each] = Shape(diff, min(box[1] for box in drawn), max(box[3] for box in drawn), strips, pads)
    return shapes


def _capacitor(name, boxes, layers):
    plates, dielectric, metal = boxes(layers["met3"]), boxes(layers["capm"]), boxes(layers["met4"])
    if len(plates) != 1 or len(dielectric) != 1 or len(metal) != 2:
        raise RuntimeError(f"{name}: expected one metal3 plate, one capm and two metal4 shapes, "
                           f"found {len(plates)}, {len(dielectric)} and {len(metal)}")
    capm = dielectric[0]

    def over(box):
        return box[0] < capm[2] and box[2] > capm[0] and box[1] < capm[3] and box[3] > capm[1]

    tops = [box for box in metal if over(box)]
    strips = [box for box in metal if not over(box)]
    if len(tops) != 1 or len(strips) != 1 or strips[0][0] < capm[2]:
        raise RuntimeError(f"{name}: expected the top plate's metal4 over capm and the bottom plate's "
                           "strip to its right")
    return CapShape(plates[0], capm, tops[0], strips[0])
