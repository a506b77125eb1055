from haultrim.layout.routing import SPINE, STUB, TAP, TRACK, MosRow, RING_CLEAR, TapRow, WELL_MARGIN

PROCEDURES = """\
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {cell name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
}

# Metal first and the cut last, so that the contact type stays whole.
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.14}] [expr {$x + 0.18}] [expr {$y + 0.14}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# A tap strip with a row of licon, li, mcon and metal1 along it. inset keeps the contact row
# away from the ends, so that the rows of two sides of a ring never meet in a corner.
proc tapstrip {diff contact x1 y1 x2 y2 inset} {
    rect $diff $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        set from [expr {$x1 + $inset}]
        set to [expr {$x2 - $inset}]
        rect li [expr {$from - 0.08}] [expr {$middle - 0.085}] [expr {$to + 0.08}] [expr {$middle + 0.085}]
        rect $contact $from [expr {$middle - 0.085}] $to [expr {$middle + 0.085}]
        rect mcon $from [expr {$middle - 0.085}] $to [expr {$middle + 0.085}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        set from [expr {$y1 + $inset}]
        set to [expr {$y2 - $inset}]
        rect li [expr {$middle - 0.085}] [expr {$from - 0.08}] [expr {$middle + 0.085}] [expr {$to + 0.08}]
        rect $contact [expr {$middle - 0.085}] $from [expr {$middle + 0.085}] $to
        rect mcon [expr {$middle - 0.085}] $from [expr {$middle + 0.085}] $to
    }
}

proc tag {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
"""

TAPS = {"n": ("psd", "psc"), "p": ("nsd", "nsc")}
INSET = 200  # nm from a strip's end to its contact row
LABEL = 600  # nm of track under a port label


def um(value):
    if value % 5:
        raise ValueError(f"{value} nm is off Magic's 5 nm grid")
    return f"{value / 1000:.3f}"


def text(cell, plan, variants, ports):
    lines = ["drc off", "", "# PROCEDURES", PROCEDURES]

    # DEVICES
    lines.append("# DEVICES")
    for variant in sorted(variants, key=lambda each: each.name):
        lines += variant.tcl(cell)
        lines.append("")

    lines += [f"load {cell} -silent", "", "# PLACEMENT"]
    for row in plan.rows:
        if isinstance(row, MosRow):
            for index, segment in enumerate(row.segments):
                x, y = plan.origin(row, index)
                lines.append(f"place {cell}_{segment.variant.name} {segment.label} {um(x)} {um(y)}")
            for plate in row.aside:
                lines.append(f"place {cell}_{plate.variant.name} {plate.label} {um(plate.x)} {um(row.y)}")

    # WIRING
    lines += ["", "# CONTACT AND GATE STUBS"]
    for stub in plan.stubs:
        lines.append(f"rect m1 {um(stub.x - STUB // 2)} {um(stub.bottom)} {um(stub.x + STUB // 2)} {um(stub.top)}")
    lines += ["", "# TRACKS"]
    for track in plan.tracks:
        lines.append(f"rect m2 {um(track.left)} {um(track.y - TRACK // 2)} {um(track.right)} "
                     f"{um(track.y + TRACK // 2)}  ;# {track.net}")
        lines += [f"via1 {um(x)} {um(track.y)}" for x in sorted(set(track.pins))]
        if track.net == plan.ring_net and not track.shield:
            lines += [f"via1 {um(-plan.ring_x)} {um(track.y)}", f"via1 {um(plan.ring_x)} {um(track.y)}"]

    if plan.straps:
        lines += ["", "# CAPACITOR STRAPS"]
    for strap in plan.straps:
        lines += [f"rect m4 {um(left)} {um(bottom)} {um(right)} {um(top)}  ;# {strap.net}"
                  for left, bottom, right, top in strap.rects]

    lines += ["", "# SPINES"]
    taps = [row for row in plan.rows if isinstance(row, TapRow)]
    for net, x in sorted(plan.spine_list(), key=lambda item: item[1]):
        heights = [track.y for track in plan.tracks if track.net == net] + [row.y for row in taps if row.net == net]
        heights += [strap.y for strap in plan.straps if strap.net == net]
        lines.append(f"rect m3 {um(x - SPINE // 2)} {um(min(heights) - 190)} {um(x + SPINE // 2)} "
                     f"{um(max(heights) + 190)}  ;# {net}")
        lines += [f"via2 {um(x)} {um(track.y)}" for track in plan.tracks if track.net == net]
        for row in taps:
            if row.net == net:
                # The via1 sits beside the via2 rather than under it, to avoid stacking cuts.
                lines += [f"rect m2 {um(x - 600)} {um(row.y - 140)} {um(x + 190)} {um(row.y + 140)}",
                          f"via1 {um(x - 400)} {um(row.y)}", f"via2 {um(x)} {um(row.y)}"]
        lines += [f"via3 {um(x)} {um(strap.y)}" for strap in plan.straps if strap.net == net]

    # TAPS AND WELLS
    lines += ["", "# TAP ROWS AND WELLS"]
    for row in taps:
        diff, contact = TAPS[row.kind]
        lines.append(f"tapstrip {diff} {contact} {um(-plan.half)} {um(row.y - TAP // 2)} {um(plan.half)} "
                     f"{um(row.y + TAP // 2)} {um(INSET)}  ;# {row.name}")
    for bottom, top in plan.wells:
        lines.append(f"rect nwell {um(-plan.half - WELL_MARGIN)} {um(bottom)} {um(plan.half + WELL_MARGIN)} {um(top)}")

    # GUARD RING
    inner, outer, low, high = plan.half + RING_CLEAR, plan.half + RING_CLEAR + TAP, -TAP, plan.top + TAP
    corner = TAP + INSET + 100
    lines += ["", "# GUARD RING, one side a line"]
    lines.append(f"tapstrip psd psc {um(-outer)} {um(low)} {um(-inner)} {um(high)} {um(corner)}  ;# ring left")
    lines.append(f"tapstrip psd psc {um(inner)} {um(low)} {um(outer)} {um(high)} {um(corner)}  ;# ring right")
    lines.append(f"tapstrip psd psc {um(-outer)} {um(plan.top)} {um(outer)} {um(high)} {um(INSET)}  ;# ring top")
    lines.append(f"tapstrip psd psc {um(-outer)} {um(low)} {um(outer)} {um(0)} {um(INSET)}  ;# ring bottom")

    # PORTS
    lines += ["", "# PORTS"]
    for name in ports:
        track = next((track for track in plan.tracks if track.net == name), None)
        if track is None:
            raise RuntimeError(f"port {name} has no track to carry its label")
        lines.append(f"pin {name} metal2 {um(track.left)} {um(track.y - TRACK // 2)} {um(track.left + LABEL)} "
                     f"{um(track.y + TRACK // 2)}")

    # Inner nets are labelled too, so that a testbench can probe them on any extraction of the cell.
    lines += ["", "# NET LABELS"]
    for name in sorted({track.net for track in plan.tracks} - set(ports)):
        track = next(track for track in plan.tracks if track.net == name)
        lines.append(f"tag {name} metal2 {um(track.left)} {um(track.y - TRACK // 2)} {um(track.left + LABEL)} "
                     f"{um(track.y + TRACK // 2)}")

    # The device cells are written with the top cell, so that its record of their timestamps holds.
    lines += ["", "# OUTPUT", "writeall force", f"gds write {cell}.gds", ""]
    return "\n".join(lines)


def devices_only(cell, variants):
    """The device cells alone, drawn to be measured before the routing is planned."""
    lines = ["drc off", ""]
    for variant in sorted(variants, key=lambda each: each.name):
        lines += variant.tcl(cell)
    lines += [f"load {cell}_devices -silent"]
    for index, variant in enumerate(sorted(variants, key=lambda each: each.name)):
        lines += [f"box values {index * 20}um 0um {index * 20}um 0um", f"getcell {cell}_{variant.name} child 0 0"]
    lines += [f"gds write {cell}_devices.gds", ""]
    return "\n".join(lines)
