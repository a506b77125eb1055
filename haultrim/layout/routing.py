from dataclasses import dataclass, field
from itertools import count

RAILS = {"n": "vss", "p": "vdd"}

# RULES AND PITCHES (nm)
GAP = 700  # diffusion to diffusion between devices of a row, so that the implants clear 0.38 um
TRACK = 280  # metal2 track width, also the via2 landing
PITCH = 560
CLEAR = 400  # device extent to the nearest track edge
STUB = 260  # metal1 from a contact to its track
SPINE = 380  # metal3
SPINE_PITCH = 800
TRACK_END = 300  # metal2 beyond the last via centre
TAP = 600  # width of a tap strip and of a guard ring side
RING_CLEAR = 1500  # content to the inner edge of the guard ring
WELL_MARGIN = 400  # nwell beyond what it holds
WELL_GAP = 2000  # NMOS item to nwell
MIM_CLEAR = 1500  # capacitor to unrelated metal3, over Magic's 1.34 um
STRAP = 400  # metal4 from a capacitor plate to its spine
STRAP_CLEAR = 500  # metal4 strap to the other plate's metal4


@dataclass
class Segment:
    variant: object
    contacts: list  # net of every source or drain contact, left to right
    gates: list  # net of every finger
    label: str


@dataclass
class Plate:
    variant: object  # devices.Capacitor
    top: str  # net of the top plate
    bottom: str
    label: str
    x: int = 0  # of its cell, whose origin is on the row's centre line


@dataclass
class MosRow:
    name: str
    kind: str
    segments: list
    y: int = 0  # diffusion centre line
    origins: list = field(default_factory=list)  # x of every segment's cell
    pitch: bool = False  # every segment centred in a slot of the widest one's width
    aside: list = field(default_factory=list)  # capacitors left of the row and of every spine
    well: str = ""  # net of the nwell that a PMOS row sits in, the p-type rail unless the floorplan names another


@dataclass
class TapRow:
    name: str
    kind: str  # region it sits in: n draws a substrate tap, p a well tap inside the nwell
    net: str
    y: int = 0


@dataclass
class Track:
    net: str
    channel: int
    y: int
    pins: list = field(default_factory=list)  # x of every via1
    left: int = 0
    right: int = 0
    shield: bool = False


@dataclass
class Stub:
    x: int
    bottom: int
    top: int


@dataclass
class Strap:
    net: str
    x: int  # spine, where the via3 sits
    y: int
    rects: list  # metal4 (left, bottom, right, top)


@dataclass
class Plan:
    rows: list  # bottom to top
    shapes: dict  # Variant to devices.Shape
    pairs: list = field(default_factory=list)  # nets routed as mirror images
    centre: list = field(default_factory=list)  # nets whose spines go nearest the axis
    ring_net: str = "vss"
    tracks: list = field(default_factory=list)
    stubs: list = field(default_factory=list)
    straps: list = field(default_factory=list)
    spines: dict = field(default_factory=dict)  # net to x
    twins: bool = False  # every net that is neither paired nor centred gets a second spine, its mirror image
    mirrors: dict = field(default_factory=dict)  # net to x of its second spine
    even_stubs: bool = False  # the stubs of both nets of a pair reach the pair's outer track
    wells: list = field(default_factory=list)  # (bottom, top)
    half: int = 0  # half width of the content
    top: int = 0  # inner edge of the ring's top side; the bottom side's is at 0

    def spine_list(self):
        """(net, x) of every spine, second spines included."""
        return [*self.spines.items(), *self.mirrors.items()]

    def origin(self, row, index):
        shape = self.shapes[row.segments[index].variant]
        return row.origins[index], row.y - shape.middle

    @property
    def ring_x(self):
        return self.half + RING_CLEAR + TAP // 2


def place(plan):
    """Place rows, tracks and spines in nm, centred on x = 0, with the ring's inner bottom edge at y = 0."""
    mos = [row for row in plan.rows if isinstance(row, MosRow)]

    # SPINES
    channels = []
    for row in mos:
        channels.append(_ordered(net for segment in row.segments for net in segment.contacts))
        channels.append(_ordered(net for segment in row.segments for net in segment.gates))
        channels += [[net] for plate in row.aside for net in (plate.top, plate.bottom)]
    channels += [[row.net] for row in plan.rows if isinstance(row, TapRow)]
    uses = [net for channel in channels for net in channel]
    plan.spines, plan.mirrors = _spines(_ordered(net for net in uses if uses.count(net) > 1), plan.pairs,
                                        plan.centre, plan.twins)
    reach = max((abs(x) + SPINE // 2 for _, x in plan.spine_list()), default=0)

    # ROWS ACROSS
    widest = reach
    for row in mos:
        widths = [plan.shapes[segment.variant].width for segment in row.segments]
        slot = max(widths)
        total = (slot * len(widths) if row.pitch else sum(widths)) + GAP * (len(widths) - 1)
        left, row.origins = -_grid(total // 2, 5), []
        for segment, width in zip(row.segments, widths):
            shape = plan.shapes[segment.variant]
            if row.pitch:
                row.origins.append(left + 5 * round((slot - shape.diff[0] - shape.diff[2]) / 10))
                left += slot + GAP
            else:
                row.origins.append(left - shape.diff[0])
                left += width + GAP
        widest = max(widest, total // 2)
        edge = -_grid(total // 2, 5)
        for plate in row.aside:
            shape = plan.shapes[plate.variant]
            right = min(edge - GAP - shape.box[2], -reach - MIM_CLEAR - shape.capm[2], -reach - GAP - shape.box[2])
            plate.x = -_grid(-right, 5)
            edge = plate.x + shape.box[0]
            widest = max(widest, -edge)
    plan.half = _grid(widest + GAP)

    # ROWS UP
    # Consecutive PMOS rows and well taps of one well net share an nwell; a row of another well net starts a
    # new nwell, WELL_GAP above the last, so that wells of two nets keep their spacing.
    cursor, region, start, channel = RING_CLEAR, ("n", None), 0, count()
    plan.tracks, plan.stubs, plan.straps, plan.wells = [], [], [], []
    for row in plan.rows:
        here = (row.kind, well_of(row))
        if here != region:
            if region[0] == "p":
                plan.wells.append((start, cursor - CLEAR + WELL_MARGIN))
            cursor += WELL_GAP
            if row.kind == "p":
                start = cursor - WELL_MARGIN
            region = here
        if isinstance(row, TapRow):
            row.y = cursor + TAP // 2
            cursor += TAP + CLEAR
            continue
        below = _tracks(row, "contacts", cursor, next(channel), plan.pairs)
        cursor = below[-1].y + TRACK // 2 + CLEAR
        lows = [plan.shapes[each.variant].low - plan.shapes[each.variant].middle for each in row.segments]
        highs = [plan.shapes[each.variant].high - plan.shapes[each.variant].middle for each in row.segments]
        for plate in row.aside:
            lows.append(plan.shapes[plate.variant].box[1])
            highs.append(_plate_reach(plan.shapes[plate.variant])[1] + STRAP // 2)
        row.y = cursor - min(lows)
        cursor = row.y + max(highs) + CLEAR
        above = _tracks(row, "gates", cursor, next(channel), plan.pairs)
        cursor = above[-1].y + TRACK // 2 + CLEAR
        _pins(plan, row, below, above)
        for plate in row.aside:
            plan.straps += _straps(plan, row, plate)
        plan.tracks += below + above
    if region[0] == "p":
        plan.wells.append((start, cursor - CLEAR + WELL_MARGIN))
    plan.top = cursor - CLEAR + RING_CLEAR

    # TRACK SPANS
    for track in plan.tracks:
        xs = list(track.pins)
        if track.net in plan.spines:
            xs.append(plan.spines[track.net])
        if track.net in plan.mirrors:
            xs.append(plan.mirrors[track.net])
        if track.net == plan.ring_net and not track.shield:
            xs += [-plan.ring_x, plan.ring_x]
        track.left, track.right = min(xs) - TRACK_END, max(xs) + TRACK_END

    # The pairs of a channel and the shields between them share one span, so that their wires match.
    for channel in {track.channel for track in plan.tracks if track.shield}:
        group = [track for track in plan.tracks if track.channel == channel
                 and (track.shield or any(track.net in pair for pair in plan.pairs))]
        span = max(max(abs(track.left), track.right) for track in group)
        for track in group:
            track.left, track.right = -span, span
    return plan


def well_of(row):
    """Net of the nwell under a PMOS row or well tap; None for NMOS rows and substrate taps."""
    if row.kind != "p":
        return None
    if isinstance(row, TapRow):
        return row.net
    return row.well or RAILS["p"]


def _plate_reach(shape):
    """Heights of the two straps from a capacitor's origin, and the metal4 that lifts the top plate to its strap.
    The bottom plate's strap leaves its contact strip at mid-height; the top plate's rises past the strip's top."""
    strip, top = shape.bottom, shape.top
    low = 5 * round((strip[1] + strip[3]) / 10)
    high = max(strip[3], top[3]) + STRAP_CLEAR + STRAP // 2
    rise = (top[2] - STRAP, top[3] - STRAP, top[2], high + STRAP // 2)
    return low, high, rise


def _straps(plan, row, plate):
    """Metal4 from each plate of a capacitor to its net's spine, which lies to the right."""
    shape = plan.shapes[plate.variant]
    low, high, rise = _plate_reach(shape)
    straps = []
    for net, y, start, lift in ((plate.bottom, low, shape.bottom[0], []), (plate.top, high, rise[0], [rise])):
        x = plan.spines[net]
        if x - SPINE < plate.x + shape.box[2]:
            raise RuntimeError(f"spine of {net} lies under capacitor {plate.label}")
        rects = [(plate.x + start, row.y + y - STRAP // 2, x + STRAP // 2, row.y + y + STRAP // 2)]
        rects += [(plate.x + left, row.y + bottom, plate.x + right, row.y + top) for left, bottom, right, top in lift]
        straps.append(Strap(net, x, row.y + y, rects))
    return straps


def _spines(nets, pairs, centre, twins=False):
    """x of every spine: centre nets on and next to the axis, pairs mirrored, the rest alternating outwards.
    With twins every other net takes a mirrored pair of slots too, and the second x goes into the mirrors, so
    that each spine has the same net or its partner at its mirror image."""
    slots = [0] + [side * step * SPINE_PITCH for step in range(1, 2 * len(nets) + 2) for side in (-1, 1)]
    taken, mirrors = {}, {}

    def mirrored():
        return next(x for x in slots if x > 0 and x not in taken.values() and -x not in taken.values()
                    and x not in mirrors.values() and -x not in mirrors.values())

    for net in centre:
        if net in nets and net not in taken:
            taken[net] = next(x for x in slots if x not in taken.values())
    for first, second in pairs:
        if first in nets and second in nets:
            x = mirrored()
            taken[first], taken[second] = -x, x
    for net in nets:
        if net in taken:
            continue
        if twins:
            x = mirrored()
            taken[net], mirrors[net] = -x, x
        else:
            taken[net] = next(x for x in slots if x not in taken.values())
    return taken, mirrors


def _tracks(row, side, cursor, channel, pairs):
    """Tracks of one channel. Both nets of a pair lie side by side between two shields on the row's rail,
    so that each sees the same neighbours. Other nets lie on the side away from the row."""
    nets = _ordered(net for segment in row.segments for net in getattr(segment, side))
    rail = well_of(row) or RAILS[row.kind]
    paired = [pair for pair in pairs if pair[0] in nets and pair[1] in nets]
    if paired:
        members = {net for pair in paired for net in pair}
        others = [net for net in nets if net not in members and net != rail]
        shielded = [(rail, True)]
        for first, second in paired:
            shielded += [(first, False), (second, False), (rail, True)]
        order = [(net, False) for net in others] + shielded
        if side == "gates":
            order.reverse()
    else:
        order = [(net, False) for net in nets]
    return [Track(net, channel, cursor + TRACK // 2 + index * PITCH, shield=shield)
            for index, (net, shield) in enumerate(order)]


def _pins(plan, row, below, above):
    """Contacts reach down to their tracks and gates up to theirs, each on its own metal1 stub."""
    # a net with two tracks, a rail between shields, takes the one nearest the row
    under = {track.net: track for track in below}
    over = {track.net: track for track in reversed(above)}
    # With even_stubs the stub of the pair's inner net runs on under its partner's track, so that the stubs of
    # both nets are equally long and each crosses the other's track.
    low, high = {}, {}
    if plan.even_stubs:
        for first, second in plan.pairs:
            for ends, tracks, pick in ((low, under, min), (high, over, max)):
                if first in tracks and second in tracks:
                    ends[first] = ends[second] = pick(tracks[first].y, tracks[second].y)
    for index, segment in enumerate(row.segments):
        shape = plan.shapes[segment.variant]
        x0, y0 = plan.origin(row, index)
        for net, strip in zip(segment.contacts, shape.strips):
            track, x = under[net], x0 + (strip[0] + strip[2]) // 2
            track.pins.append(x)
            plan.stubs.append(Stub(x, low.get(net, track.y) - TRACK // 2 - 40, y0 + strip[1] + 100))
        for net, pad in zip(segment.gates, shape.pads):
            track, x = over[net], x0 + (pad[0] + pad[2]) // 2
            track.pins.append(x)
            plan.stubs.append(Stub(x, y0 + (pad[1] + pad[3]) // 2, high.get(net, track.y) + TRACK // 2 + 40))


def _ordered(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def _grid(value, step=10):
    return -(-value // step) * step
