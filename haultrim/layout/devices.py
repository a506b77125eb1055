from dataclasses import dataclass

import klayout.db as db

GENERATORS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}

# SKY130 GDS LAYERS
DIFF = (65, 20)
POLY = (66, 20)
LI = (67, 20)
MET1 = (68, 20)

# Gate contacts go on top only, and every finger gets one. min_effl stretches the finger pitch of short
# devices to 0.54 um so that neighbouring poly pads keep their 0.21 um spacing (the generator would
# otherwise alternate pads top and bottom). min_allc 0 stops that alternation.
OPTIONS = "guard 0 topc 1 botc 0 doverlap 1 poverlap 0 viasrc 100 viadrn 100 viagate 100 min_effl 0.25 min_allc 0"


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

    def tcl(self, prefix):
        generator = GENERATORS[self.kind]
        cell = f"{prefix}_{self.name}"
        return [
            f"load {cell} -silent",
            "box values 0 0 0 0",
            f"sky130::{generator}_draw [dict merge [sky130::{generator}_defaults] "
            f"{{w {self.w} l {self.l} nf {self.nf} {OPTIONS}}}]",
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


def measure(gds, prefix, variants):
    """Read each drawn device back from Magic's GDS: {Variant: Shape}."""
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

        diffusion = boxes(DIFF)
        if len(diffusion) != 1:
            raise RuntimeError(f"{prefix}_{each.name}: expected one diffusion, found {len(diffusion)}")
        diff = diffusion[0]
        metal = sorted(boxes(MET1))
        strips = [box for box in metal if box[3] <= diff[3]]
        pads = [box for box in metal if box[1] > diff[3]]
        if len(strips) != each.nf + 1 or len(pads) != each.nf:
            raise RuntimeError(f"{prefix}_{each.name}: found {len(strips)} contact strips and {len(pads)} gate pads "
                               f"for {each.nf} fingers")
        drawn = [box for layer in (DIFF, POLY, LI, MET1) for box in boxes(layer)]
        shapes[each] = Shape(diff, min(box[1] for box in drawn), max(box[3] for box in drawn), strips, pads)
    return shapes
