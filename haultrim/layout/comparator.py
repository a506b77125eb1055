from haultrim import netlist
from haultrim.layout import devices
from haultrim.layout.routing import RAILS, MosRow, Segment, TapRow

# FLOORPLAN OF HT_COMPARATOR, bottom to top
# A logic row places its devices side by side. A pair row interleaves two devices finger by finger in one
# diffusion, and a units row places the units of two devices in ABBA order. Both have dummies at their ends.
# Tap rows between the device rows keep every diffusion well within Magic's 15 um latch-up distance,
# also once the devices grow.
FLOORPLANS = {"ht_comparator": [
    ("logic", "n_logic", ["mcin", "msn1a", "msn1b", "mtp", "msn2b", "msn2a", "mbn"]),
    ("tap", "substrate_tap_low", "vss"),
    ("pair", "n_latch", ["mln1", "mln2"]),
    ("pair", "n_reset", ["mrl1", "mrl2"]),
    ("tap", "substrate_tap_middle", "vss"),
    ("units", "n_input", ["minp", "minn"]),
    ("tap", "substrate_tap_high", "vss"),
    ("tap", "well_tap_low", "vdd"),
    ("pair", "p_reset", ["mrp1", "mrp2"]),
    ("pair", "p_latch", ["mlp1", "mlp2"]),
    ("tap", "well_tap_middle", "vdd"),
    ("logic", "p_logic", ["mcip", "msp1a", "msp1b", "mtl", "msp2b", "msp2a", "mbp"]),
    ("tap", "well_tap_high", "vdd"),
]}

PAIRS = [("fn", "fp"), ("outn", "outp"), ("inp", "inn"), ("q", "qb"), ("sr1", "sr2")]
CENTRE = ["tail"]


def rows(cell, sizes):
    """The rows of the floorplan, with every device sized from the record."""
    if cell not in FLOORPLANS or cell not in netlist.TOPOLOGY:
        raise RuntimeError(f"no layout floorplan for cell {cell}")
    floorplan = FLOORPLANS[cell]
    topology = {entry[0]: entry for entry in netlist.TOPOLOGY[cell]}
    placed = [name for kind, _, names in floorplan if kind != "tap" for name in names]
    missing = sorted(set(topology) - set(placed))
    unknown = sorted(set(placed) - set(topology))
    if missing or unknown or len(placed) != len(set(placed)):
        raise RuntimeError(f"floorplan of {cell} does not match its topology: missing {missing}, unknown {unknown}")

    def device(name):
        _, role, drain, gate, source, bulk = topology[name]
        if role not in sizes:
            raise RuntimeError(f"sizing record of {cell} has no device {role} (instance {name})")
        size = sizes[role]
        if bulk != RAILS[size.kind]:
            raise RuntimeError(f"{name}: bulk {bulk} is not the {size.kind}-type rail {RAILS[size.kind]}")
        return size, drain, gate, source

    built = []
    for kind, name, members in floorplan:
        if kind == "tap":
            built.append(TapRow(name, "n" if members == RAILS["n"] else "p", members))
        elif kind == "logic":
            built.append(_logic(name, [(member, *device(member)) for member in members]))
        elif kind == "pair":
            built.append(_pair(name, [(member, *device(member)) for member in members]))
        else:
            built.append(_units(name, [(member, *device(member)) for member in members]))
    return built


def _plain(label, size, drain, gate, source, mirrored=False):
    # With an even finger count the sources take both ends, so that every drain sees the same neighbours.
    ends, middle = (source, drain) if size.nf % 2 == 0 else (drain, source)
    contacts = [ends if index % 2 == 0 else middle for index in range(size.nf + 1)]
    if mirrored:
        contacts.reverse()
    return Segment(devices.variant(size), contacts, [gate] * size.nf, label)


def _dummy(label, kind, model):
    rail = RAILS[kind]
    return Segment(devices.Variant(kind, model.w, model.l, 1), [rail, rail], [rail], label)


def _framed(name, segments):
    kind = segments[0].variant.kind
    return MosRow(name, kind, [_dummy(f"{name}_dummy_left", kind, segments[0].variant), *segments,
                               _dummy(f"{name}_dummy_right", kind, segments[-1].variant)])


def _logic(name, members):
    segments = []
    for label, size, drain, gate, source in members:
        for unit in range(size.units):
            segments.append(_plain(f"{label}_{unit}" if size.units > 1 else label, size, drain, gate, source))
    kinds = {segment.variant.kind for segment in segments}
    if len(kinds) != 1:
        raise RuntimeError(f"row {name} mixes NMOS and PMOS")
    return MosRow(name, kinds.pop(), segments)


def _pair(name, members):
    """The fingers of two devices with one source, drains in common-centroid order."""
    (first, size, drain_a, gate_a, source), (second, other, drain_b, gate_b, source_b) = members
    if devices.variant(size) != devices.variant(other) or size.units != other.units:
        raise RuntimeError(f"row {name}: {first} and {second} differ in size, so they can't share a diffusion")
    if source != source_b:
        raise RuntimeError(f"row {name}: {first} and {second} have different sources ({source}, {source_b})")
    fingers = 2 * size.nf * size.units
    if fingers % 8 == 0:
        # Split the row into two diffusions, the right one mirroring the left, with drains taking turns from
        # the outer end (A B | B A). An end contact carries one finger's current and an inner one two, and
        # one ABBA diffusion gives both ends to A, which put about 1 mV of offset on the rc extraction.
        drains = [index % 2 for index in range(fingers // 4)]
        variant = devices.variant(size, nf=fingers // 2)
        halves = []
        for side, order in (("left", drains), ("right", drains[::-1])):
            contacts = [source]
            for which in order:
                contacts += [(drain_a, drain_b)[which], source]
            gates = [(gate_a, gate_b)[which] for which in order for _ in range(2)]
            halves.append(Segment(variant, contacts, gates, f"{first}_{second}_{side}"))
        return _framed(name, halves)
    if fingers % 4 == 0:
        # Sources at both ends and between every two drains, drains in ABBA order, so that every drain
        # has a source on each side. With this drain count the two end fingers belong to different devices.
        drains = [(0, 1, 1, 0)[index % 4] for index in range(fingers // 2)]
        contacts = [source]
        for which in drains:
            contacts += [(drain_a, drain_b)[which], source]
        gates = [(gate_a, gate_b)[which] for which in drains for _ in range(2)]
    else:
        contacts, gates = [], []
        for index in range(fingers + 1):
            contacts.append(source if index % 2 else (drain_a, drain_b)[(index // 2) % 2])
        for index in range(fingers):
            drain_index = index if index % 2 == 0 else index + 1
            gates.append((gate_a, gate_b)[(drain_index // 2) % 2])
    variant = devices.variant(size, nf=fingers)
    return _framed(name, [Segment(variant, contacts, gates, f"{first}_{second}")])


def _units(name, members):
    """The units of the two devices as separate diffusions in ABBA order, the right half mirrored."""
    (first, size_a, *nets_a), (second, size_b, *nets_b) = members
    if size_a.units != size_b.units:
        raise RuntimeError(f"row {name}: {first} has {size_a.units} units and {second} {size_b.units}")
    order = []
    for unit in range(size_a.units):
        order += [(0, unit), (1, unit)] if unit % 2 == 0 else [(1, unit), (0, unit)]
    segments = []
    for position, (which, unit) in enumerate(order):
        label, size, nets = ((first, size_a, nets_a), (second, size_b, nets_b))[which]
        segments.append(_plain(f"{label}_{unit}", size, *nets, mirrored=position >= len(order) / 2))
    return _framed(name, segments)
