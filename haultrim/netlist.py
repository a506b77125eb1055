import argparse
import sys
from pathlib import Path

from haultrim import kits, record

PORTS = {"ht_comparator": ["vdd", "vss", "clk", "inp", "inn", "out"],
         "ht_dac": ["vdd", "vss", "b3", "b2", "b1", "b0", "iref", "iout"],
         "ht_trim": ["vdd", "vss", "clk", "inp", "inn", "out", "b3", "b2", "b1", "b0", "iref", "iout"]}

# COMPARATOR TOPOLOGY
# (instance, role, drain, gate, source, bulk); a role of several units gets one instance a unit
COMPARATOR = [
    ("mtp", "tail_pre", "tail", "clk", "vss", "vss"),
    ("minp", "in_p", "fn", "inp", "tail", "vss"),
    ("minn", "in_n", "fp", "inn", "tail", "vss"),
    ("mrp1", "reset_pre", "fn", "clk", "vdd", "vdd"),
    ("mrp2", "reset_pre", "fp", "clk", "vdd", "vdd"),
    ("mtl", "tail_latch", "ltail", "clkb", "vdd", "vdd"),
    ("mlp1", "latch_p", "outn", "outp", "ltail", "vdd"),
    ("mlp2", "latch_p", "outp", "outn", "ltail", "vdd"),
    ("mln1", "latch_n", "outn", "outp", "vss", "vss"),
    ("mln2", "latch_n", "outp", "outn", "vss", "vss"),
    ("mrl1", "reset_latch", "outp", "fn", "vss", "vss"),
    ("mrl2", "reset_latch", "outn", "fp", "vss", "vss"),
    ("mcip", "clk_inv_p", "clkb", "clk", "vdd", "vdd"),
    ("mcin", "clk_inv_n", "clkb", "clk", "vss", "vss"),
    ("msp1a", "sr_p", "sr1", "outn", "vdd", "vdd"),
    ("msp1b", "sr_p", "q", "qb", "sr1", "vdd"),
    ("msn1a", "sr_n", "q", "outn", "vss", "vss"),
    ("msn1b", "sr_n", "q", "qb", "vss", "vss"),
    ("msp2a", "sr_p", "sr2", "outp", "vdd", "vdd"),
    ("msp2b", "sr_p", "qb", "q", "sr2", "vdd"),
    ("msn2a", "sr_n", "qb", "outp", "vss", "vss"),
    ("msn2b", "sr_n", "qb", "q", "vss", "vss"),
    # sr1 and sr2 lie between two series PMOS that are both off while the latch holds a decision, and a latch
    # output rising couples them above vdd. A weak PMOS from vdd holds each one, so neither node floats.
    ("mkp1", "sr_keep", "sr1", "vss", "vdd", "vdd"),
    ("mkp2", "sr_keep", "sr2", "vss", "vdd", "vdd"),
    ("mbp", "buf_p", "out", "qb", "vdd", "vdd"),
    ("mbn", "buf_n", "out", "qb", "vss", "vss"),
]

# DIVIDER TOPOLOGY
# A PMOS M-2M ladder after Bult and Geelen. Every ladder device is one unit, with its gate at vss and its bulk
# at the filtered rail vddf; n0 is the input node. A switched 2M leg is its upper unit and the pair of
# switch units under it, which steer the leg's current to the output bus (obus) or the dump bus (dbus). A switch
# is on with its gate at vss, as a ladder gate, and off at vddf. The termination leg goes to the dump bus. Each
# bus leaves through a PMOS common-gate device. The amplifier drives the dump device's gate (damp) so that dbus follows
# obus. Its first stage is an NMOS pair with a PMOS mirror load, and its second a PMOS common-source stage
# with an NMOS sink, so damp reaches within a saturation voltage of vss. A MIM capacitor between the two
# stages' outputs (cac, top plate on damp) splits their poles; a MOS capacitor there would sit near its
# threshold, because the two nodes lie within a threshold of each other. With b3 = 0 the output current goes to
# iout. With b3 = 1 it goes to the diode of the NMOS mirror, whose output sinks as much from iout. Each code input
# is buffered by two inverters: bNx = not bN, bNy = bN.
# BIAS FROM IREF. iref ends in an NMOS diode (mri), and every bias current is a copy of it, so none leaves the
# divider. One NMOS copy (mrn) feeds a PMOS diode (vbp), and a PMOS copy of that (mrs) sources Iref into n0.
# A PMOS capacitor (mrk) holds vbp to vdd, so that the PMOS copies keep their gate voltage through a step of vdd.
# The diode (gate rin) has a second diode over it (mric), and the copy a cascode (mrnc) with its gate at iref, so
# the copy's drain stands at the diode's voltage and the copy does not follow the PMOS diode's level. The other
# NMOS copies take their gates from rin. The
# amplifier's tail and sink are NMOS copies. vcas comes from a replica of the bus
# devices: a PMOS copy feeds a node vrep that a replica of the dump device (mvd), with its gate at the margin
# voltage vmar, holds at the level of the output bus where the dump device carries the most current, and a
# replica of the output device (mvo), diode-connected from vrep into an NMOS copy, sets vcas a VSG below it. So
# damp stands near vmar at codes -1 and +1, where the dump bus carries 17.5 uA and the output bus is lowest, at
# every corner. vmar is the difference of two NMOS gate voltages at one current: a wide follower (mmf) with its gate
# at rin and an NMOS copy (mms) under its source. The copies work at the density of the reference diode, so the
# saturation voltage of the amplifier's sink follows it, and the wide follower sits below its threshold, which
# leaves a margin above that saturation voltage.
# A long PMOS with its gate at vss (mrf) feeds vddf from vdd, and an NMOS capacitor (mcf) holds it to vss. vddf
# carries the nwell of the ladder, both bus devices and their replicas and the PMOS sign switches, and supplies
# the code buffers and the amplifier's load and second stage, so that a step of vdd at a decision reaches neither
# their junctions nor the off switches' gates, nor the second stage, whose gate the Miller capacitor holds to its
# output. The PMOS bias copies stay on vdd.
DAC = [
    ("mu2", "leg2_upper", "m2", "vss", "n0", "vddf"),
    ("mo2", "leg2_out", "obus", "b2x", "m2", "vddf"),
    ("md2", "leg2_dump", "dbus", "b2y", "m2", "vddf"),
    ("ms1", "series_1", "n1", "vss", "n0", "vddf"),
    ("mu1", "leg1_upper", "m1", "vss", "n1", "vddf"),
    ("mo1", "leg1_out", "obus", "b1x", "m1", "vddf"),
    ("md1", "leg1_dump", "dbus", "b1y", "m1", "vddf"),
    ("ms0", "series_0", "n2", "vss", "n1", "vddf"),
    ("mu0", "leg0_upper", "m0", "vss", "n2", "vddf"),
    ("mo0", "leg0_out", "obus", "b0x", "m0", "vddf"),
    ("md0", "leg0_dump", "dbus", "b0y", "m0", "vddf"),
    ("mut", "term_upper", "mt", "vss", "n2", "vddf"),
    ("mlt", "term_lower", "dbus", "vss", "mt", "vddf"),
    ("mxl", "ladder_dummy", "vddf", "vddf", "vddf", "vddf"),
    ("mco", "cg_out", "ocas", "vcas", "obus", "vddf"),
    ("mcd", "cg_dump", "vss", "damp", "dbus", "vddf"),
    ("mai1", "amp_in", "aload", "dbus", "atail", "vss"),
    ("mai2", "amp_in", "afirst", "obus", "atail", "vss"),
    ("mal1", "amp_load", "aload", "aload", "vddf", "vddf"),
    ("mal2", "amp_load", "afirst", "aload", "vddf", "vddf"),
    ("mat", "amp_tail", "atail", "rin", "vss", "vss"),
    ("mao", "amp_out", "damp", "afirst", "vddf", "vddf"),
    ("mak", "amp_sink", "damp", "rin", "vss", "vss"),
    ("cac", "amp_comp", "damp", "afirst", None, None),
    ("mric", "ref_in_cas", "iref", "iref", "rin", "vss"),
    ("mri", "ref_in", "rin", "rin", "vss", "vss"),
    ("mrnc", "ref_copy_cas", "vbp", "iref", "rcopy", "vss"),
    ("mrn", "ref_copy", "rcopy", "rin", "vss", "vss"),
    ("mrp", "ref_p", "vbp", "vbp", "vdd", "vdd"),
    ("mrs", "ref_feed", "n0", "vbp", "vdd", "vdd"),
    ("mrk", "ref_cap", "vdd", "vbp", "vdd", "vdd"),
    ("mvs", "rep_source", "vrep", "vbp", "vdd", "vdd"),
    ("mvd", "rep_dump", "vss", "vmar", "vrep", "vddf"),
    ("mvo", "rep_out", "vcas", "vcas", "vrep", "vddf"),
    ("mvn", "rep_sink", "vcas", "rin", "vss", "vss"),
    ("mmf", "margin_follower", "vdd", "rin", "vmar", "vss"),
    ("mms", "margin_sink", "vmar", "rin", "vss", "vss"),
    ("mspo", "sign_p", "iout", "b3y", "ocas", "vddf"),
    ("msno", "sign_n", "iout", "b3x", "ocas", "vss"),
    ("mspm", "sign_p", "mdio", "b3x", "ocas", "vddf"),
    ("msnm", "sign_n", "mdio", "b3y", "ocas", "vss"),
    ("mmoff", "mirror_off", "mdio", "b3x", "vss", "vss"),
    ("mmi", "mirror_in", "mdio", "mdio", "vss", "vss"),
    ("mmo", "mirror_out", "iout", "mdio", "vss", "vss"),
    ("mxm", "mirror_dummy", "vss", "vss", "vss", "vss"),
    ("mrf", "filter_res", "vddf", "vss", "vdd", "vdd"),
    ("mcf", "filter_cap", "vss", "vddf", "vss", "vss"),
]
for _bit in "3210":
    DAC += [
        (f"mb{_bit}pa", "buf_p", f"b{_bit}x", f"b{_bit}", "vddf", "vddf"),
        (f"mb{_bit}na", "buf_n", f"b{_bit}x", f"b{_bit}", "vss", "vss"),
        (f"mb{_bit}pb", "buf_p", f"b{_bit}y", f"b{_bit}x", "vddf", "vddf"),
        (f"mb{_bit}nb", "buf_n", f"b{_bit}y", f"b{_bit}x", "vss", "vss"),
    ]

TOPOLOGY = {"ht_comparator": COMPARATOR, "ht_dac": DAC}

# CELLS BUILT FROM CELLS
# (instance, cell); each port of a leaf takes the net of its own name
BLOCKS = {"ht_trim": [("xcomparator", "ht_comparator"), ("xdac", "ht_dac")]}


def instances(cell, devices):
    """(name, device, drain, gate, source, bulk) for every transistor of the cell, units written out."""
    rows = []
    for name, role, drain, gate, source, bulk in TOPOLOGY[cell]:
        device = devices[role]
        for unit in range(device.units):
            suffix = f"_{unit}" if device.units > 1 else ""
            rows.append((name + suffix, device, drain, gate, source, bulk))
    return rows


def spice(kit, cell, devices):
    entry = kits.get(kit)
    lines = [f"* {cell} ({kit}), written by haultrim.netlist from sizing/{kit}/{cell}.toml; do not edit",
             f".subckt {cell} {' '.join(PORTS[cell])}"]
    for name, device, drain, gate, source, bulk in instances(cell, devices):
        if device.kind == "c":  # a capacitor: drain is its top plate, gate its bottom plate
            lines.append(f"x{name} {drain} {gate} {entry.capacitor} {entry.capacitor_size(device.w, device.l)}")
            continue
        size = entry.size(device.total_width, device.l, device.nf)
        lines.append(f"x{name} {drain} {gate} {source} {bulk} {entry.model(device.kind)} {size}")
    lines += [".ends", ""]
    return "\n".join(lines)


def block(kit, cell):
    """The block's subcircuit, followed by those of its leaves, so that the file stands alone."""
    leaves = [leaf for _, leaf in BLOCKS[cell]]
    sources = " and ".join(f"sizing/{kit}/{leaf}.toml" for leaf in leaves)
    lines = [f"* {cell} ({kit}), written by haultrim.netlist from {sources}; do not edit",
             f".subckt {cell} {' '.join(PORTS[cell])}"]
    for name, leaf in BLOCKS[cell]:
        stray = [port for port in PORTS[leaf] if port not in PORTS[cell]]
        if stray:
            raise RuntimeError(f"{cell}: ports {', '.join(stray)} of {leaf} are no ports of {cell}")
        lines.append(f"{name} {' '.join(PORTS[leaf])} {leaf}")
    lines += [".ends", ""]
    return "\n".join(lines + [spice(kit, leaf, record.load(kit, leaf)) for leaf in leaves])


def write(kit, cell, folder, record_file=None):
    if cell in BLOCKS:
        text = block(kit, cell)
    else:
        text = spice(kit, cell, record.load(kit, cell, record_file))
    path = Path(folder) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# BLOCK LIST FOR THE MAKEFILE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m haultrim.netlist",
                                     description="print the names of the cells built from other cells")
    parser.parse_args(argv)
    print(" ".join(BLOCKS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
