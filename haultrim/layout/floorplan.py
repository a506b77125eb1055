from haultrim import netlist
from haultrim.layout import devices
from haultrim.layout.routing import RAILS, MosRow, Plate, Segment, TapRow

# ROW KINDS
# A logic row places its devices side by side, and a capacitor among them goes beside the row, clear of the
# spines. A pair row interleaves two devices finger by finger in one diffusion, and a units row places the
# units of two devices in ABBA order; both get dummies of their own at their ends. A swapped row is a units
# row whose right half is the mirror image of its left with the two devices exchanged (ABBA BAAB), so that
# each unit faces its partner across the axis, as the spines of a pair do. A centroid row places the
# units of two devices in ABBA order between the units of a third, their dummy device, and a slots row
# places units in the order given, one unit of a device for each time it is named. Both put every unit in a
# slot of the same width, so that a narrower unit keeps its centre.


def rows(cell, sizes, floorplan):
    """The rows of a floorplan, with every device sized from the record."""
    if cell not in netlist.TOPOLOGY:
        raise RuntimeError(f"no topology for cell {cell}")
    topology = {entry[0]: entry for entry in netlist.TOPOLOGY[cell]}
    placed = [name for kind, _, names, *_ in floorplan if kind != "tap" for name in dict.fromkeys(names)]
    missing = sorted(set(topology) - set(placed))
    unknown = sorted(set(placed) - set(topology))
    if missing or unknown or len(placed) != len(set(placed)):
        raise RuntimeError(f"floorplan of {cell} does not match its topology: missing {missing}, unknown {unknown}")

    def device(name, well):
        _, role, drain, gate, source, bulk = topology[name]
        if role not in sizes:
            raise RuntimeError(f"sizing record of {cell} has no device {role} (instance {name})")
        size = sizes[role]
        if (size.kind == "c") != (source is None):
            raise RuntimeError(f"{name}: record type {size.kind!r} of {role} does not fit its place in the topology")
        body = well if size.kind == "p" else RAILS.get(size.kind)
        if size.kind != "c" and bulk != body:
            raise RuntimeError(f"{name}: bulk {bulk} is not the net {body} of the {size.kind}-type region it sits in")
        return size, drain, gate, source

    # A row of PMOS sits in the nwell of the p-type rail unless its entry names another well net as a fourth item.
    built = []
    for kind, name, members, *rest in floorplan:
        if kind == "tap":
            built.append(TapRow(name, "n" if members == RAILS["n"] else "p", members))
            continue
        well = rest[0] if rest else RAILS["p"]
        if kind in ("pair", "units", "swapped") and well != RAILS["p"]:
            raise RuntimeError(f"row {name}: the end dummies of a {kind} row tie to {RAILS['p']}, so it can't sit "
                               f"in the well of {well}")
        sized = [(member, *device(member, well)) for member in dict.fromkeys(members)]
        if kind == "logic":
            built.append(logic(name, sized))
        elif kind == "pair":
            built.append(pair(name, sized))
        elif kind == "units":
            built.append(units(name, sized))
        elif kind == "swapped":
            built.append(units(name, sized, swapped=True))
        elif kind == "centroid":
            built.append(centroid(name, sized))
        elif kind == "slots":
            built.append(slots(name, sized, members))
        else:
            raise RuntimeError(f"row {name}: unknown row kind {kind!r}")
        if built[-1].kind == "p":
            built[-1].well = well
        elif rest:
            raise RuntimeError(f"row {name} holds NMOS, so it can't name a well net")
    return built


def plain(label, size, drain, gate, source, mirrored=False):
    # With an even finger count the sources take both ends, so that every drain sees the same neighbours.
    ends, middle = (source, drain) if size.nf % 2 == 0 else (drain, source)
    contacts = [ends if index % 2 == 0 else middle for index in range(size.nf + 1)]
    if mirrored:
        contacts.reverse()
    return Segment(devices.variant(size), contacts, [gate] * size.nf, label)


def dummy(label, kind, model):
    rail = RAILS[kind]
    return Segment(devices.Variant(kind, model.w, model.l, 1), [rail, rail], [rail], label)


def framed(name, segments):
    kind = segments[0].variant.kind
    return MosRow(name, kind, [dummy(f"{name}_dummy_left", kind, segments[0].variant), *segments,
                               dummy(f"{name}_dummy_right", kind, segments[-1].variant)])


def _unit_label(label, size, unit):
    return f"{label}_{unit}" if size.units > 1 else label


def _kind(name, segments):
    kinds = {segment.variant.kind for segment in segments}
    if len(kinds) != 1:
        raise RuntimeError(f"row {name} mixes NMOS and PMOS")
    return kinds.pop()


def logic(name, members):
    segments, plates = [], []
    for label, size, drain, gate, source in members:
        if size.kind == "c":
            plates += [Plate(devices.Capacitor(devices.snap(size.w), devices.snap(size.l)), drain, gate,
                             _unit_label(label, size, unit))
                       for unit in range(size.units)]
            continue
        for unit in range(size.units):
            segments.append(plain(_unit_label(label, size, unit), size, drain, gate, source))
    return MosRow(name, _kind(name, segments), segments, aside=plates)


def pair(name, members):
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
        return framed(name, halves)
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
    return framed(name, [Segment(variant, contacts, gates, f"{first}_{second}")])


def abba(name, first, second):
    """(which, unit) of the units of two devices in ABBA order."""
    (label_a, size_a), (label_b, size_b) = first, second
    if size_a.units != size_b.units:
        raise RuntimeError(f"row {name}: {label_a} has {size_a.units} units and {label_b} {size_b.units}")
    order = []
    for unit in range(size_a.units):
        order += [(0, unit), (1, unit)] if unit % 2 == 0 else [(1, unit), (0, unit)]
    return order


def swap_right(name, order):
    """The left half of an ABBA order, then its mirror image with the two devices exchanged. The units of each
    device on the right are numbered on from those on the left."""
    if len(order) % 8:
        raise RuntimeError(f"row {name}: a swapped row needs a multiple of four units of each device, so that both "
                           "halves are common-centroid")
    left = order[:len(order) // 2]
    taken = [sum(1 for which, _ in left if which == device) for device in (0, 1)]
    right = []
    for which, _ in reversed(left):
        other = 1 - which
        right.append((other, taken[other]))
        taken[other] += 1
    return left + right


def units(name, members, swapped=False):
    """The units of the two devices as separate diffusions in ABBA order, the right half mirrored, and with
    swapped the devices exchanged on the right half."""
    (first, size_a, *nets_a), (second, size_b, *nets_b) = members
    order = abba(name, (first, size_a), (second, size_b))
    if swapped:
        order = swap_right(name, order)
    segments = []
    for position, (which, unit) in enumerate(order):
        label, size, nets = ((first, size_a, nets_a), (second, size_b, nets_b))[which]
        segments.append(plain(_unit_label(label, size, unit), size, *nets, mirrored=position >= len(order) / 2))
    return framed(name, segments)


def centroid(name, members):
    """Units of two devices in ABBA order between the units of their dummy device, half at each end."""
    first, second, spare = members
    if spare[1].units % 2:
        raise RuntimeError(f"row {name}: {spare[0]} has {spare[1].units} units, which can't be split between both ends")
    order = abba(name, first[:2], second[:2])
    ends = [(2, unit) for unit in range(spare[1].units)]
    order = ends[:len(ends) // 2] + order + ends[len(ends) // 2:]
    return _slotted(name, [(members[which], unit) for which, unit in order])


def slots(name, members, order):
    """Units in the order named, each device taking its units in turn."""
    sized = {member[0]: member for member in members}
    named = {label: order.count(label) for label in sized}
    for label, count in named.items():
        if count != sized[label][1].units:
            raise RuntimeError(f"row {name} places {count} units of {label}, but its record has "
                               f"{sized[label][1].units}")
    taken = {label: 0 for label in sized}
    placed = []
    for label in order:
        placed.append((sized[label], taken[label]))
        taken[label] += 1
    return _slotted(name, placed)


def _slotted(name, placed):
    segments = []
    for position, ((label, size, *nets), unit) in enumerate(placed):
        segments.append(plain(_unit_label(label, size, unit), size, *nets, mirrored=position >= len(placed) / 2))
    return MosRow(name, _kind(name, segments), segments, pitch=True)
