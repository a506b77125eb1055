import itertools
from collections import Counter
import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

from haultrim import kits, netlist, record
from haultrim.size import BudgetError, SizeError
from haultrim.size import record_text as shared_record_text, write_record as shared_write_record
from haultrim.size.comparator import check_device, rules, snap
from haultrim.tableformat import TableError, thermal_voltage

CELL = "ht_dac"

# BENCH CONDITIONS
IREF = 20e-6         # A into n0
STEP = IREF / 8
FULL_SCALE = 7 * STEP
SAMPLES = 120        # 40 mismatch samples at each of three corners
CORNER_SAMPLES = 40  # one corner's share, as the dac bench's worst of a corner

# BUDGET
# The DNL row holds every one of 40 samples at each of three corners below 0.25 LSB. The unit is bound by the 95th
# percentile of the worst of those 120 samples, each code's systematic error and the amplifier's offset included,
# because a median bound passes the row in only about half of all draws (design review W4). No unit sigma is a
# limit: the hand sizing's unit spreads by 3.7 percent and meets the row, while a wide unit behind an amplifier
# with 8 mV of offset missed it (doc/sizing.md). A unit sigma can still be asked for, as an extra limit.
DNL_LIMIT = 0.25        # LSB, the row
DNL_QUANTILE = 0.95     # of the worst of SAMPLES
MIRROR_SIGMA = 0.005    # relative gain sigma of the sign mirror at full scale
MIRROR_ERROR = 0.015    # systematic gain error of the sign mirror at full scale
# The plan leaves the divider 450 ns after a word change. At +0 the mirror carries nothing and its gate rests near
# vss, so at +1 one step's current must charge the gates of its diode and output first; half of the 450 ns is
# left to that, the rest to the amplifier's recovery from its rail and the last approach (doc/dac.md, Settling).
MIRROR_CHARGE = 225e-9  # s
HEADROOM = 0.2          # V from n0 up to VDD, left to the reference source
DAMP_FLOOR = 0.1        # V, lowest output of the bus amplifier
BUS_OFFSET = 5e-3       # V between the bus terminals, reported only
# Each bus device is the least area whose bus lies within this of the lowest that any candidate gives. A wider
# device lowers the bus by a few millivolts once in triode, while its capacitance slows the output bus's recovery
# from the zero codes and loads the amplifier (doc/dac.md, Settling).
BUS_SLACK = 10e-3       # V
# BUS AMPLIFIER
# The amplifier holds the dump bus at the output bus: an NMOS pair (gates at dbus and obus) with a PMOS mirror
# load, a tail that is a copy of Iref, and a PMOS second stage (amp_out) over a sink that is a copy of Iref, which
# drives the gate of cg_dump, with a MIM Miller capacitor from damp to the first stage's output afirst.
AMP_TAIL = IREF / 8     # A, the tail's copy of Iref
AMP_SINK = IREF / 4     # A, the second stage's sink
# Both are copies of the reference diode ref_in at its length and finger width, so they follow Iref at every corner.
# The model's phase margin of the loop from damp through cg_dump, dbus and the amplifier back to damp, from the
# first stage's gm over the Miller capacitor, the second pole at damp and the right-half-plane zero. An ac run of
# that loop (doc/sizing.md, The bus amplifier) at tt gave 19 to 24 degrees for the default table's amplifier on
# SKY130 and 19 to 29 on SG13G2, where the model at the typical capacitor gives 28 and 12, and 60 to 63 and 69 to 73
# degrees for the sized amplifiers, where it gives 50 and 53.
PHASE_MARGIN = 45.0     # degrees, the model's, at every corner with the capacitor low
# At +0 the amplifier rests at its rail (damp at vss, afirst at vddf). At +1 the tail's current must slew the Miller
# capacitor back to its operating point; half of the 450 ns that the loop leaves is the mirror's (MIRROR_CHARGE),
# the other half this.
AMP_RECOVERY = 225e-9   # s, with the capacitor high
# The plan's design budget leaves the amplifier an offset sigma of about 5 mV: the random part of the DNL budget,
# (0.25 - 0.05)/3.52 = 0.057 LSB a sigma, at the 0.05 LSB that 5 mV between the buses gives (the plan, Design
# budgets). The DNL of the Monte Carlo, offset included, still binds the ladder unit behind it.
AMP_OFFSET = 5e-3       # V, input offset sigma at every corner
# The tail and the input pair stay in saturation with both buses at their lowest and at their highest level.
AMP_SATURATION = 0.0    # V over the saturation voltage
# The systematic gap between the buses adds to every code's error and stands against the bus_match row's 5 mV.
# The model's gap lay within 0.67 to 1.36 of the dac bench's at tt where it was larger than 0.1 mV, and up to 2.5
# times under it at ss (doc/sizing.md, The bus amplifier), so it is held to 2 mV, which leaves the row a margin.
AMP_GAP = 2e-3          # V, the systematic gap's magnitude at every corner
# MIM capacitance: area density (F/um2) at the kit's low, typical and high capacitor corners, the change of each
# side (um) and the perimeter's (F/um), from the kits' model files: SKY130 cap_mim_m3_1 (sw_cap_mim_ca and
# sw_cap_mim_dw of parameters_cap_low, _nom and _high), SG13G2 cap_cmim (cap_carea of cornerCAP.lib, bcs 0.9 and
# wcs 1.1 of 1.5 fF/um2, and CJSW of cmim_core).
CAPACITORS = {
    "sky130": {"area": (1.78e-15, 2.0e-15, 2.23e-15), "side": (0.055, 0.15, 0.245), "perimeter": 0.0},
    "sg13g2": {"area": (1.35e-15, 1.5e-15, 1.65e-15), "side": (0.0, 0.0, 0.0), "perimeter": 40e-18},
}
SYSTEMATIC_DNL = 0.05   # LSB, systematic part of the DNL, reported and held on the mirror's gain
# The layout adds to the gate area, so the gate area alone must fit the divider's area budget.
AREA = 8000.0           # um2

# KIT LIMITS
# BSIM4 divides the SKY130 ladder with an error of 2 to 5 percent of a step that the pseudo-voltage model can't
# see. At 0.5 um the LSB leg comes out heavy at every corner, and at 1 um the MSB leg comes out heavy at ff, the
# more so the narrower the unit; of the units swept on the dac bench at ten corners, a W/L of 36 at 1 um left the
# largest step nearest to the average (doc/dac.md, The ladder's division).
LEAST_ASPECT = {"sky130": 36.0, "sg13g2": 0.0}
LEAST_UNIT_LENGTH = {"sky130": 1.0, "sg13g2": 0.0}  # um

# MONTE CARLO
DRAWS = 20000
SEED = 8101

# DEFAULT SIZES
# type, width of one finger (um), length (um, None for the kit's minimum), fingers, units. The bias devices of
# SG13G2 differ, because its thin-oxide devices work in weak inversion at these currents, where a copy follows
# its drain voltage through DIBL (doc/dac.md, Bias from Iref).
DEFAULTS = {
    "amp_in": ("n", 8.0, 4.0, 1, 1),
    "amp_load": ("p", 8.0, 2.0, 2, 1),
    "amp_tail": ("n", 4.0, 2.0, 1, 1),
    "amp_out": ("p", 8.0, 2.0, 4, 1),
    "amp_sink": ("n", 8.0, 2.0, 1, 1),
    "amp_comp": ("c", 10.0, 10.0, 1, 1),
    "ref_in_cas": ("n", 8.0, None, 8, 1),
    "ref_in": ("n", 8.0, 2.0, 4, 1),
    "ref_copy_cas": ("n", 8.0, None, 8, 1),
    "ref_copy": ("n", 8.0, 2.0, 4, 1),
    "ref_p": ("p", 8.0, 2.0, 4, 1),
    "ref_feed": ("p", 7.80, 2.0, 4, 1),  # 0.96 of Iref into n0 (doc/dac.md, The ladder's division)
    "ref_cap": ("p", 8.0, 4.0, 4, 1),
    "rep_source": ("p", 8.0, 2.0, 1, 1),
    "rep_dump": ("p", 10.0, None, 1, 1),
    "rep_out": ("p", 10.0, None, 4, 1),
    "rep_sink": ("n", 4.0, 2.0, 1, 1),
    "margin_follower": ("n", 4.0, 1.0, 8, 1),
    "margin_sink": ("n", 4.0, 2.0, 1, 1),
    "sign_p": ("p", 4.0, None, 1, 1),
    "sign_n": ("n", 2.0, None, 1, 1),
    "mirror_off": ("n", 0.5, None, 1, 1),
    "buf_p": ("p", 1.0, None, 1, 1),
    "buf_n": ("n", 0.5, None, 1, 1),
    "filter_res": ("p", 4.0, 2.0, 1, 1),
    "filter_cap": ("n", 10.0, 5.0, 4, 2),
}
KIT_DEFAULTS = {
    # the SKY130 rail's capacitor is twice as wide, because the rail carries the amplifier (doc/dac.md, Supply steps)
    "sky130": {"filter_cap": ("n", 20.0, 5.0, 4, 2)},
    "sg13g2": {
        "amp_tail": ("n", 8.0, 8.0, 1, 1),
        "amp_sink": ("n", 8.0, 8.0, 2, 1),
        "ref_in_cas": ("n", 4.0, 1.0, 4, 1),
        "ref_in": ("n", 8.0, 8.0, 8, 1),
        "ref_copy_cas": ("n", 4.0, 1.0, 4, 1),
        "ref_copy": ("n", 8.0, 8.0, 8, 1),
        "ref_p": ("p", 16.0, 4.0, 8, 1),
        "ref_feed": ("p", 16.0, 4.0, 8, 1),
        "rep_source": ("p", 16.0, 4.0, 2, 1),
        "rep_sink": ("n", 8.0, 8.0, 1, 1),
        "margin_sink": ("n", 8.0, 8.0, 1, 1),
    },
}

NOTES = {
    "leg2_upper": "MSB 2M leg, upper unit",
    "leg2_out": "MSB 2M leg, switch to the output bus",
    "leg2_dump": "MSB 2M leg, switch to the dump bus",
    "series_1": "series unit from iref to n1",
    "leg1_upper": "b1 2M leg, upper unit",
    "leg1_out": "b1 2M leg, switch to the output bus",
    "leg1_dump": "b1 2M leg, switch to the dump bus",
    "series_0": "series unit from n1 to n2",
    "leg0_upper": "LSB 2M leg, upper unit",
    "leg0_out": "LSB 2M leg, switch to the output bus",
    "leg0_dump": "LSB 2M leg, switch to the dump bus",
    "term_upper": "termination leg, upper unit",
    "term_lower": "termination leg, lower unit to the dump bus",
    "ladder_dummy": "off dummies at the ends of the ladder row",
    "amp_in": "amplifier input pair",
    "amp_load": "amplifier mirror load",
    "amp_tail": "amplifier tail, a copy of Iref",
    "amp_out": "amplifier second stage",
    "amp_sink": "amplifier second-stage sink, a copy of Iref",
    "amp_comp": "Miller capacitor (MIM), w and l of its plate",
    "ref_in_cas": "NMOS diode over the reference diode",
    "ref_in": "NMOS diode that takes Iref",
    "ref_copy_cas": "cascode of the copy into vbp, gate at iref",
    "ref_copy": "NMOS copy of Iref into the PMOS diode",
    "ref_p": "PMOS diode of vbp",
    "ref_feed": "PMOS copy of Iref into n0, the ladder's top",
    "ref_cap": "PMOS capacitor from vbp to vdd",
    "rep_source": "PMOS copy that feeds the replica node vrep",
    "rep_dump": "replica of the dump device, gate at vmar",
    "rep_out": "replica of the output device, diode from vrep to vcas",
    "rep_sink": "NMOS copy that draws the output replica's current",
    "margin_follower": "wide NMOS follower from vdd to vmar, gate at rin",
    "margin_sink": "NMOS copy of Iref under the follower",
    "mirror_in": "mirror diode",
    "mirror_out": "mirror output",
    "mirror_dummy": "off dummies of the mirror",
    "cg_out": "common-gate device of the output bus, gate at vcas",
    "cg_dump": "common-gate device of the dump bus, gate driven by the amplifier",
    "sign_p": "sign switches, PMOS half of each transmission gate",
    "sign_n": "sign switches, NMOS half",
    "mirror_off": "holds the mirror off while b3 = 0",
    "buf_p": "code buffers, PMOS",
    "buf_n": "code buffers, NMOS",
    "filter_res": "PMOS with its gate at vss, from vdd to the filtered rail vddf",
    "filter_cap": "NMOS capacitor from vddf to vss, which holds the rail through a supply step",
}
ROLES = list(NOTES)

# SIGN SWITCHES
# The tables hold VSB = 0 and can't give a short switch whose source sits 0.5 to 1 V from its bulk. The drop of
# one transmission gate of sign_p 4 um and sign_n 2 um at the kit's minimum length (the hand sizing's) is taken
# from ngspice as v(ocas) - v(iout) at codes -1 and -7 of the dac bench deck (doc/sizing.md), and scaled by width.
SWITCH_DROPS = {  # V at 2.5 and 17.5 uA
    "sky130": {"ss": (0.0176, 0.1089), "tt": (0.0104, 0.0847), "ff": (0.0042, 0.0327)},
    "sg13g2": {"ss": (0.0127, 0.0805), "tt": (0.0059, 0.0415), "ff": (0.0027, 0.0189)},
}
SWITCH_REFERENCE = (4.0, 2.0)  # um, sign_p and sign_n of the measured gate
SWITCH_DROP = 0.02             # V at full scale
SWITCH_SCALES = (1, 2, 3, 4, 6, 8)  # fingers of the measured widths

# SEARCH GRID
# A unit of one area and W/L is drawn with the fewest fingers, each at most 16 um wide, the ladder row's height in
# the hand sizing, so that the row's length follows the unit count rather than its fingers.
UNIT_WIDTHS = (0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 9.0, 10.0, 12.0, 16.0)  # um, one finger
UNIT_FINGERS = (1, 2, 4, 8, 16)
UNIT_LONGEST = 4.0
# fingers of at most 10 um, as in the hand sizing
CASCODE_WIDTHS = (1.0, 2.0, 4.0, 6.0, 8.0, 10.0)
CASCODE_FINGERS = (1, 2, 4, 8, 16)
# Both bus devices may be as short as the kit allows. cg_out works at 0.1 to 0.3 V of VDS, where the tables' VDS
# of VDD/2 is corrected by their gds/ID, and the model holds the hand sizing's minimum-length cg_out within 50 mV of
# the bench (tests/test_size_dac.py). A floor of 0.5 um on cg_out forced a long replica of it, whose VSG stood vrep
# and both buses about 0.15 V higher on SKY130, under which the ladder's feed lost its headroom at slow and cold
# (doc/sizing.md, Sizes).
CASCODE_LENGTHS = {"cg_out": 0.0, "cg_dump": 0.0}  # shortest, um
CASCODE_LONGEST = 1.0
MIRROR_WIDTHS = (1.0, 2.0, 4.0, 6.0, 8.0, 10.0)
# One finger a unit: the mirror's units sit in one centroid row between their dummies, and a unit of several
# fingers 8 to 10 um long would make that row several times the cell's width.
MIRROR_FINGERS = (1,)
MIRROR_LENGTHS = (2.0, 3.0, 4.0, 6.0, 8.0, 10.0)  # beyond the tables' 4 um, read as a long channel
MIRROR_UNITS = 2  # common centroid

# AMPLIFIER GRID
# Input pair and load: one finger of 1 to 8 um, up to four fingers, 0.5 to 8 um long. The second stage: 1 to 8
# fingers of 2 to 8 um, 0.5 to 2 um long. The Miller capacitor is a MIM plate of 4 to 40 um a side.
AMP_WIDTHS = (1.0, 2.0, 4.0, 8.0)
AMP_FINGERS = (1, 2, 4)
AMP_LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)
OUT_WIDTHS = (2.0, 4.0, 8.0)
OUT_FINGERS = (1, 2, 4, 8)
OUT_LENGTHS = (0.5, 1.0, 2.0)
COMP_SIDES = tuple(float(side) for side in range(4, 41))
# The SKY130 layout draws the capacitor beside the row of the PMOS logic, between two rows of N-taps; a plate
# taller than 10 um makes the row so tall that its PMOS lie more than 15 um from a tap (LU.3, seen with a 12 um
# square), so a larger plate is widened at 10 um of height (l). SG13G2 has no layout yet.
COMP_LARGEST = {"sky130": 10.0, "sg13g2": 40.0}  # um, the plate's height

# LADDER
# (role, upper node, lower node); obus and dbus are the bus terminals
UNITS = [
    ("leg2_upper", "iref", "m2"), ("leg2_out", "m2", "obus"), ("leg2_dump", "m2", "dbus"),
    ("series_1", "iref", "n1"), ("leg1_upper", "n1", "m1"), ("leg1_out", "m1", "obus"), ("leg1_dump", "m1", "dbus"),
    ("series_0", "n1", "n2"), ("leg0_upper", "n2", "m0"), ("leg0_out", "m0", "obus"), ("leg0_dump", "m0", "dbus"),
    ("term_upper", "n2", "mt"), ("term_lower", "mt", "dbus"),
]
LADDER = [role for role, *_ in UNITS]
NODES = ["iref", "n1", "n2", "m2", "m1", "m0", "mt"]
SWITCHES = {"leg2_out": 2, "leg1_out": 1, "leg0_out": 0, "leg2_dump": 2, "leg1_dump": 1, "leg0_dump": 0}
CODES = [(0, magnitude) for magnitude in range(7, -1, -1)] + [(1, magnitude) for magnitude in range(8)]  # -7 to +7


class ModelError(SizeError):
    pass


# SIZES
def width(device):
    """Total width of one role, every unit."""
    return device.w * device.nf * device.units


def gate_area(devices, roles=None):
    """Gate area in um2, every instance of the topology counted, the capacitor left out."""
    return sum(width(devices[role]) * devices[role].l for _, role, *_ in netlist.DAC
               if devices[role].kind != "c" and (roles is None or role in roles))


def defaults(kit):
    entry = kits.get(kit)
    if kit not in KIT_DEFAULTS:
        raise SizeError(f"no default sizes for kit {kit}; haultrim size dac knows {', '.join(KIT_DEFAULTS)}")
    table = {**DEFAULTS, **KIT_DEFAULTS[kit]}
    return {role: record.Device(role, kind, w, entry.minimum_length if l is None else l, nf, units)
            for role, (kind, w, l, nf, units) in table.items()}


def with_unit(devices, unit):
    sized = dict(devices)
    for role in LADDER:
        sized[role] = replace(unit, role=role, units=1)
    sized["ladder_dummy"] = replace(unit, role="ladder_dummy", units=2)
    return sized


# REPLICAS
# rep_out is cg_out itself, which carries rep_sink's 2.5 uA at codes -1 and +1, and rep_dump is cg_dump at the
# density that it has at those codes, 17.5 uA, in whole fingers of its own size, at least one.
REPLICA_DUMP_CURRENT = IREF - STEP


def with_replicas(devices):
    dump = devices["cg_dump"]
    fingers = max(1, round(dump.nf * dump.units * (STEP / REPLICA_DUMP_CURRENT)))
    return {**devices, "rep_out": replace(devices["cg_out"], role="rep_out"),
            "rep_dump": replace(dump, role="rep_dump", nf=fingers, units=1)}


def with_mirror(devices, mirror):
    return {**devices, **{role: replace(mirror, role=role) for role in ("mirror_in", "mirror_out", "mirror_dummy")}}


def check_sizes(kit, devices, uniform=True):
    """Every role of the topology present, on the kit's grid and within its minimum width and length, and the
    ladder uniform unless uniform is false."""
    missing = sorted(set(ROLES) - set(devices))
    if missing:
        raise SizeError(f"the sizing has no {', '.join(missing)}")
    for role, device in devices.items():
        if device.kind != "c":
            check_device(kit, role, device)
    if not uniform:
        ladder_conductances(devices)
        return
    unit = replace(ladder_unit(devices), role="", units=1)
    for role in LADDER + ["ladder_dummy"]:
        if devices[role].kind != "p" or replace(devices[role], role="", units=1) != unit:
            raise SizeError(f"{role} differs from the other ladder roles; every ladder role is one unit of "
                            "the same size")


# LADDER MODEL
# With a common gate and bulk, a PMOS carries F(source) - F(drain), where F is its forward current at a terminal
# potential (Bult and Geelen). F is linear in W, so the ladder is a linear network of unit conductances in F, and
# it divides exactly for any potentials as long as both bus terminals sit at one F. A unit's mismatch is a change
# of its conductance. Conductances are relative, 1 for a nominal unit.
def bus_currents(conductances, iref=IREF, out_level=0.0, dump_level=0.0, dump_levels=None):
    """Output and dump bus currents of the codes 0 to 7, shape (..., 8), for conductances of shape (..., 13) in
    LADDER order. out_level and dump_level are the buses' F in A, relative to any common level. dump_levels, of
    shape (..., 8), gives the dump bus's F at each code instead."""
    g = np.asarray(conductances, dtype=float)
    if g.shape[-1] != len(LADDER):
        raise ModelError(f"the ladder has {len(LADDER)} units, not {g.shape[-1]}")
    if not np.all(np.isfinite(g)) or np.any(g <= 0):
        raise ModelError("unit conductances must be finite and positive")
    index = {node: position for position, node in enumerate(NODES)}
    level = {"obus": out_level, "dbus": dump_level}
    outputs, dumps = [], []
    for code in range(8):
        if dump_levels is not None:
            level["dbus"] = np.asarray(dump_levels, dtype=float)[..., code]
        matrix = np.zeros(g.shape[:-1] + (len(NODES), len(NODES)))
        source = np.zeros(g.shape[:-1] + (len(NODES),))
        source[..., index["iref"]] = iref
        conducting = []
        for position, (role, upper, lower) in enumerate(UNITS):
            if role in SWITCHES and ((code >> SWITCHES[role]) & 1) != role.endswith("_out"):
                continue
            conducting.append((position, upper, lower))
            value = g[..., position]
            matrix[..., index[upper], index[upper]] += value
            if lower in index:
                matrix[..., index[lower], index[lower]] += value
                matrix[..., index[upper], index[lower]] -= value
                matrix[..., index[lower], index[upper]] -= value
            else:
                source[..., index[upper]] += value * level[lower]
        nodes = np.linalg.solve(matrix, source[..., None])[..., 0]
        totals = {"obus": 0.0, "dbus": 0.0}
        for position, upper, lower in conducting:
            if lower in level:
                totals[lower] = totals[lower] + g[..., position] * (nodes[..., index[upper]] - level[lower])
        outputs.append(totals["obus"])
        dumps.append(totals["dbus"])
    return np.stack(np.broadcast_arrays(*outputs), axis=-1), np.stack(np.broadcast_arrays(*dumps), axis=-1)


def signed_currents(outputs, gain=1.0):
    """The current sunk from iout at the 16 signed codes, -7 to +7, from the output bus currents of codes 0 to 7.
    b3 = 0 sources the bus current into iout, b3 = 1 sinks it through the mirror, whose gain is one value or one
    for each of the codes 0 to 7 (last axis)."""
    outputs = np.asarray(outputs, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if gain.ndim == 0:
        gain = gain[..., None]
    elif gain.shape[-1] != 8:
        raise ModelError(f"a mirror gain is one value or one for each of 8 codes, not {gain.shape[-1]}")
    negative = -outputs[..., ::-1]
    positive = gain * outputs
    return np.concatenate([negative, positive], axis=-1)


def linearity(currents):
    """lsb, DNL, smallest step and both full scales of signed currents, as the dac bench takes them."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape[-1] != len(CODES):
        raise ModelError(f"a transfer has {len(CODES)} signed codes, not {currents.shape[-1]}")
    lsb = (currents[..., -1] - currents[..., 0]) / 14
    steps = np.diff(currents, axis=-1) / lsb[..., None]
    ideal = np.ones(15)
    ideal[7] = 0.0  # -0 to +0
    errors = steps - ideal
    return {"lsb": lsb, "errors": errors, "dnl": np.max(np.abs(errors), axis=-1),
            "min_step": np.min(np.delete(steps, 7, axis=-1), axis=-1),
            "fullscale_pos": np.abs(currents[..., -1]), "fullscale_neg": np.abs(currents[..., 0])}


def ladder_linearity(conductances, gain=1.0):
    outputs, _ = bus_currents(conductances)
    return linearity(signed_currents(outputs, gain))


def nominal_conductances(changes=None):
    """Unit conductances with some roles scaled, as a planted width."""
    changes = changes or {}
    unknown = sorted(set(changes) - set(LADDER))
    if unknown:
        raise ModelError(f"{', '.join(unknown)} is not a ladder unit")
    return np.array([float(changes.get(role, 1.0)) for role in LADDER])


def ladder_conductances(devices):
    """Relative conductances of the ladder roles of a record (LADDER order). F grows with W at one L, so every
    ladder role must share the unit's type and length, while its width may differ, as in a planted fault."""
    missing = [role for role in LADDER if role not in devices]
    if missing:
        raise ModelError(f"the sizing has no {', '.join(missing)}")
    unit = ladder_unit(devices)
    values = []
    for role in LADDER:
        device = devices[role]
        if device.kind != "p" or abs(device.l - unit.l) > 1e-9:
            raise ModelError(f"{role} is a {device.kind} device of L = {device.l:g} um, and the ladder model needs p "
                             "devices of one length")
        values.append(width(device) / width(unit))
    return np.array(values)


def ladder_unit(devices):
    """The size that most ladder roles share, as one unit."""
    sizes = [replace(devices[role], role="leg2_upper", units=1) for role in LADDER if role in devices]
    if not sizes:
        raise ModelError("the sizing has no ladder roles")
    return max(sizes, key=sizes.count)


def monte_carlo(sigmas, conductances=None, mirror=None, dump_sigma=0.0, draws=DRAWS, seed=SEED, dump_shift=0.0):
    """DNL of the ladder with a relative conductance sigma for each unit (LADDER order), the sign mirror's
    mismatch and a random difference of the bus terminals, from a fixed seed. mirror holds the gain and gm/ID of
    each code 0 to 7 and the mirror's threshold and beta sigma. dump_sigma is the sigma of the dump bus's F, in A
    of one unit, one value or one for each magnitude 0 to 7 of the negative and the positive half (shape (2, 8)),
    because the bus moves with the code and the ladder's end conducts more where the bus is high. dump_shift, of
    the same shapes, is a systematic change of the dump bus's F, the same in every draw. Gives the DNL's
    mean, the sigma of each step's error, the median of the worst of SAMPLES and of CORNER_SAMPLES, and the sorted
    DNL of every draw, which pooled_quantile takes over corners."""
    sigmas = np.asarray(sigmas, dtype=float)
    if sigmas.shape not in ((), (len(LADDER),)) or not np.all(np.isfinite(sigmas)) or np.any(sigmas < 0):
        raise ModelError("unit sigmas must be one finite value or one for each of the 13 units, none negative")
    dump_sigma = np.asarray(dump_sigma, dtype=float)
    dump_shift = np.asarray(dump_shift, dtype=float)
    if (dump_sigma.shape not in ((), (2, 8)) or not np.all(np.isfinite(dump_sigma)) or np.any(dump_sigma < 0)
            or draws < SAMPLES):
        raise ModelError(f"the bus sigma must be finite and not negative, and draws at least {SAMPLES}")
    if dump_shift.shape not in ((), (2, 8)) or not np.all(np.isfinite(dump_shift)):
        raise ModelError("the bus shift must be finite, one value or one for each magnitude of either half")
    mirror = mirror or {"gains": np.ones(8), "gm_id": np.zeros(8), "sigma_vt": 0.0, "sigma_beta": 0.0}
    if not all(math.isfinite(mirror[name]) and mirror[name] >= 0 for name in ("sigma_vt", "sigma_beta")):
        raise ModelError("the mirror sigmas must be finite and not negative")
    nominal = nominal_conductances() if conductances is None else np.asarray(conductances, dtype=float)
    generator = np.random.default_rng(seed)
    conductances = nominal * (1 + np.broadcast_to(sigmas, (len(LADDER),))
                              * generator.standard_normal((draws, len(LADDER))))
    beta, threshold = generator.standard_normal((2, draws, 1))
    gains = np.asarray(mirror["gains"]) * (1 + mirror["sigma_beta"] * beta
                                           + np.asarray(mirror["gm_id"]) * mirror["sigma_vt"] * threshold)
    offset = generator.standard_normal(draws)[:, None] * np.ones(8)
    halves = np.broadcast_to(dump_sigma, (2, 8))
    shifts = np.broadcast_to(dump_shift, (2, 8))
    if np.any(conductances <= 0):
        raise ModelError("a unit sigma this large draws conductances below zero")
    negative = bus_currents(conductances, dump_levels=offset * halves[0] + shifts[0])[0]
    positive = bus_currents(conductances, dump_levels=offset * halves[1] + shifts[1])[0]
    figures = linearity(np.concatenate([signed_currents(negative)[..., :8], signed_currents(positive, gains)[..., 8:]],
                                       axis=-1))
    dnl = figures["dnl"]
    step_sigma = np.std(figures["errors"], axis=0)
    return {"draws": draws, "seed": seed, "dnl_mean": float(np.mean(dnl)),
            "dnl_worst_of_samples": float(np.quantile(dnl, 0.5 ** (1 / SAMPLES))),
            "dnl_worst_of_corner": float(np.quantile(dnl, 0.5 ** (1 / CORNER_SAMPLES))),
            "step_sigma": [float(value) for value in step_sigma], "dnl_sigma": float(np.max(step_sigma)),
            "monotonic_fraction": float(np.mean(figures["min_step"] >= 0)), "dnl_draws": np.sort(dnl)}


def pooled_quantile(draws, per=CORNER_SAMPLES, quantile=DNL_QUANTILE):
    """The DNL below which the worst of per samples at each corner stays with the probability quantile, from the
    sorted DNL draws of each corner: the product over corners of F(x) to the power per equals quantile."""
    arrays = [np.asarray(values, dtype=float) for values in draws]
    if not arrays or any(values.ndim != 1 or len(values) < per or not np.all(np.isfinite(values))
                         or np.any(np.diff(values) < 0) for values in arrays):
        raise ModelError(f"each corner needs at least {per} sorted, finite DNL draws")
    if not 0 < quantile < 1:
        raise ModelError(f"a quantile lies between 0 and 1, not {quantile}")

    def log_probability(level):
        return sum(per * math.log(max(np.searchsorted(values, level, side="right"), 1e-300) / len(values))
                   for values in arrays)

    top = max(float(values[-1]) for values in arrays)
    if log_probability(top) < math.log(quantile):
        return top
    return brentq(lambda level: log_probability(level) - math.log(quantile), 0.0, top, xtol=1e-6)


def loop_figures(point, low, high):
    """Phase margin (degrees) with the Miller capacitor at low (F), and recovery time from the rail (s) with it at
    high, for an amplifier operating point of Divider.amplifier."""
    bandwidth = point["follower"] * point["gm_in"] / low
    zero = point["gm_out"] / low
    pole = point["gm_out"] * low / (point["c_first"] * point["c_damp"] + low * (point["c_first"] + point["c_damp"]))
    margin = 90.0 - math.degrees(math.atan(bandwidth / pole)) - math.degrees(math.atan(bandwidth / zero))
    recovery = high * (point["vddf"] - point["afirst"] + point["damp"]) / point["tail"]
    return {"bandwidth_hz": bandwidth / (2 * math.pi), "pole_hz": pole / (2 * math.pi), "zero_hz": zero / (2 * math.pi),
            "phase_margin": margin, "recovery": recovery}


# DEVICE MODEL
class Divider:
    """Operating points, headroom and mismatch of ht_dac from the gm/ID tables."""

    def __init__(self, technology, devices, vcas=None):
        self.technology = technology
        self.devices = devices
        self.vcas_override = vcas
        missing = sorted(set(ROLES) - set(devices))
        if missing:
            raise SizeError(f"the sizing has no {', '.join(missing)}")

    def curves(self, polarity, corner):
        return self.technology.curves(polarity, corner.name)

    # LONG DEVICES
    # The tables end at 4 um. A longer device is read at the longest length, with its current and gds/ID scaled
    # by that length over its own, as for a long channel. Only a given record's mirror needs this.
    def read(self, curves, name, length, vgs, check=True):
        longest = float(curves.table.lengths[-1])
        scale = 1.0 if length <= longest else longest / length
        value = curves.at(name, min(length, longest), vgs, check=check)
        if name == "id_w":
            return value * scale
        if name in ("gm_gds", "cgg_w"):
            return value / scale
        return value

    # FORWARD CURRENT
    # Bulk at vdd for a PMOS, vss for an NMOS. A source away from the bulk is read from the tables' body sweep at
    # its own VSB, because the square-root law with the weak-inversion slope factor put the SKY130 ladder's
    # current at half of ngspice's and cg_dump's at a hundredth. Currents are read without the PMOS check.
    def forward(self, corner, device, source, gate, shift=0.0):
        curves = self.curves(device.kind, corner)
        table = curves.table
        if device.kind == "p":
            vgs, vsb = source - gate, corner.vdd - source
        else:
            vgs, vsb = gate - source, source
        vgs = min(max(vgs - shift, float(table.vgs[0])), corner.vdd)
        if table.vsb_body is None:
            raise ModelError(f"{table.kit} {table.device} {table.corner}: the table has no body sweep; make "
                             "tables writes it")
        vsb = min(max(vsb, 0.0), float(table.vsb_body[-1]))
        longest = float(table.lengths[-1])
        scale = 1.0 if device.l <= longest else longest / device.l
        return table.at_body(min(device.l, longest), vgs, vsb) * scale * width(device)

    def pmos_source(self, corner, device, gate, current):
        """The source potential at which a PMOS with its gate at gate and its drain well below carries current."""
        top = corner.vdd
        if self.forward(corner, device, top, gate) <= current:
            raise ModelError(f"{corner.name}: {device.role} can't carry {current * 1e6:.3g} uA with its gate "
                             f"at {gate:.3f} V")
        return brentq(lambda source: self.forward(corner, device, source, gate) - current, gate, top, xtol=1e-7)

    def pmos_gate(self, corner, device, source, current):
        """The gate potential at which a PMOS with its source at source carries current."""
        if self.forward(corner, device, source, 0.0) <= current:
            raise ModelError(f"{corner.name}: {device.role} can't carry {current * 1e6:.3g} uA from {source:.3f} V "
                             "even with its gate at vss")
        return brentq(lambda gate: self.forward(corner, device, source, gate) - current, 0.0, source, xtol=1e-7)

    def saturation(self, corner, device, source, gate, delta=1e-3):
        """VDS at saturation, 2/(gm/ID) and never below 4 UT, with gm/ID taken from the forward current."""
        current = self.forward(corner, device, source, gate)
        gm_id = (self.forward(corner, device, source, gate - delta)
                 - self.forward(corner, device, source, gate + delta)) / (2 * delta * current)
        return max(2 / gm_id, 4 * thermal_voltage(corner.temp))

    # LADDER
    def ladder(self, corner, bus):
        """Node potentials and unit operating points with both buses at bus."""
        unit = ladder_unit(self.devices)
        floor = self.forward(corner, unit, bus, 0.0)
        outputs = np.linalg.solve(self.ladder_matrix(), np.eye(len(NODES))[0] * IREF)
        levels = {node: floor + value for node, value in zip(NODES, outputs)}
        potentials = {"obus": bus, "dbus": bus}
        for node, level in levels.items():
            if self.forward(corner, unit, corner.vdd, 0.0) <= level:
                raise ModelError(f"{corner.name}: the ladder can't carry {IREF * 1e6:g} uA below VDD with the buses "
                                 f"at {bus:.3f} V")
            potentials[node] = brentq(lambda source: self.forward(corner, unit, source, 0.0) - level, bus, corner.vdd,
                                      xtol=1e-7)
        return potentials

    @staticmethod
    def ladder_matrix():
        # with both buses at one level every code has the same network, so code 0 stands for all
        matrix = np.zeros((len(NODES), len(NODES)))
        index = {node: position for position, node in enumerate(NODES)}
        for role, upper, lower in UNITS:
            if role in SWITCHES and role.endswith("_out"):
                continue
            matrix[index[upper], index[upper]] += 1
            if lower in index:
                matrix[index[lower], index[lower]] += 1
                matrix[index[upper], index[lower]] -= 1
                matrix[index[lower], index[upper]] -= 1
        return matrix

    def unit_sigma(self, corner, high, low, delta=1e-3):
        """Relative current sigma of one unit between terminals at high and low, and its sensitivity to a common
        threshold shift (1/V). A threshold shift moves F at both terminals, so the sensitivity is taken from both."""
        unit = ladder_unit(self.devices)
        mismatch = self.technology.mismatch["p"]
        area = width(unit) * unit.l
        sigma_vt = mismatch.sigma_vt(area) / math.sqrt(2)   # one device, from the pair's coefficient
        sigma_beta = mismatch.sigma_beta(area) / math.sqrt(2)

        def current(shift):
            return self.forward(corner, unit, high, 0.0, shift) - self.forward(corner, unit, low, 0.0, shift)

        sensitivity = (current(-delta) - current(delta)) / (2 * delta) / current(0.0)
        return math.hypot(sigma_beta, sensitivity * sigma_vt), sensitivity

    def unit_sigmas(self, corner, bus):
        """Relative current sigma of every unit (LADDER order) with both buses at bus."""
        potentials = self.ladder(corner, bus)
        sigmas, sensitivities = zip(*(self.unit_sigma(corner, potentials[upper], potentials[lower])
                                      for _, upper, lower in UNITS))
        return np.array(sigmas), np.array(sensitivities), potentials

    def bus_slope(self, corner, bus, delta=1e-3):
        """dF/dV of one unit at a bus terminal, in A/V."""
        unit = ladder_unit(self.devices)
        return (self.forward(corner, unit, bus + delta, 0.0)
                - self.forward(corner, unit, bus - delta, 0.0)) / (2 * delta)

    def bus_offset_dnl(self, corner, bus, offset=BUS_OFFSET):
        """DNL with the dump terminal offset from the output terminal, either way."""
        unit = ladder_unit(self.devices)
        level = self.forward(corner, unit, bus, 0.0)
        worst = 0.0
        for sign in (1, -1):
            dump = self.forward(corner, unit, bus + sign * offset, 0.0) - level
            outputs, _ = bus_currents(nominal_conductances(), out_level=0.0, dump_level=dump)
            worst = max(worst, float(linearity(signed_currents(outputs))["dnl"]))
        return worst

    def bus_tolerance(self, corner, bus, limit=SYSTEMATIC_DNL):
        """The difference between the buses that gives limit of DNL, at the worse of the bus's two levels.
        The DNL grows in proportion to a small difference, so it is scaled from the one at BUS_OFFSET."""
        worst = max(self.bus_offset_dnl(corner, bus["obus_low"]), self.bus_offset_dnl(corner, bus["obus_high"]))
        return BUS_OFFSET * limit / worst if worst > 0 else math.inf

    def gm_id_at(self, corner, device, current):
        """gm/ID of a device with its source at its bulk carrying current."""
        curves = self.curves(device.kind, corner)
        vgs = brentq(lambda value: self.forward(corner, device, corner.vdd if device.kind == "p" else 0.0,
                                                corner.vdd - value if device.kind == "p" else value) - current,
                     float(curves.table.vgs[1]), corner.vdd, xtol=1e-7)
        return self.read(curves, "gm_id", device.l, vgs, check=False)

    # BIAS FROM IREF
    # Every bias current is a copy of Iref through the NMOS diode ref_in. A copy's current is Iref times its W/L
    # over the diode's; the PMOS copies mirror the PMOS diode, which carries ref_copy's current.
    def copy_current(self, role, diode="ref_in", current=IREF):
        device, reference = self.devices[role], self.devices[diode]
        return current * (width(device) / device.l) / (width(reference) / reference.l)

    def pmos_copy_current(self, role):
        return self.copy_current(role, "ref_p", self.copy_current("ref_copy"))

    def reference_gate(self, corner):
        """rin, the gate voltage of the reference diode at Iref, source at vss."""
        device = self.devices["ref_in"]
        if self.forward(corner, device, 0.0, corner.vdd) <= IREF:
            raise ModelError(f"{corner.name}: ref_in can't carry {IREF * 1e6:g} uA below VDD")
        return brentq(lambda gate: self.forward(corner, device, 0.0, gate) - IREF, 0.0, corner.vdd, xtol=1e-7)

    def margin(self, corner):
        """vmar, the source of the wide follower whose gate is at rin, over the margin sink's copy of Iref."""
        follower, rin = self.devices["margin_follower"], self.reference_gate(corner)
        current = self.copy_current("margin_sink")
        if self.forward(corner, follower, 0.0, rin) <= current:
            raise ModelError(f"{corner.name}: margin_follower can't carry {current * 1e6:.3g} uA with its gate at rin")
        return brentq(lambda source: self.forward(corner, follower, source, rin) - current, 0.0, rin, xtol=1e-7)

    def bias(self, corner):
        """vmar, vrep and vcas from the replica chain: rep_dump, with its gate at vmar, carries rep_source's copy less
        rep_sink's, and rep_out, a diode from vrep, carries rep_sink's copy down to vcas."""
        vmar = self.margin(corner)
        source, sink = self.pmos_copy_current("rep_source"), self.copy_current("rep_sink")
        if source <= sink:
            raise ModelError(f"{corner.name}: rep_source carries {source * 1e6:.3g} uA, no more than rep_sink's "
                             f"{sink * 1e6:.3g} uA, so rep_dump carries nothing")
        vrep = self.pmos_source(corner, self.devices["rep_dump"], vmar, source - sink)
        vcas = self.pmos_gate(corner, self.devices["rep_out"], vrep, sink)
        return {"rin": self.reference_gate(corner), "vmar": vmar, "vrep": vrep, "vcas": vcas,
                "rep_dump_ua": (source - sink) * 1e6, "rep_out_ua": sink * 1e6}

    # BUS AMPLIFIER
    def gm(self, corner, device, source, gate, delta=1e-3):
        """gm of a device from its forward current (A/V)."""
        sense = 1.0 if device.kind == "n" else -1.0
        return sense * (self.forward(corner, device, source, gate + delta)
                        - self.forward(corner, device, source, gate - delta)) / (2 * delta)

    def filtered_rail(self, corner):
        """vddf, below vdd by the drop of filter_res, a PMOS with its gate at vss, at the amplifier's currents."""
        device = self.devices["filter_res"]
        current = self.copy_current("amp_tail") + self.copy_current("amp_sink")
        if self.forward(corner, device, corner.vdd, 0.0) <= current:
            raise ModelError(f"{corner.name}: filter_res can't carry {current * 1e6:.3g} uA")
        return brentq(lambda rail: self.forward(corner, device, corner.vdd, 0.0) - self.forward(corner, device, rail, 0.0)
                      - current, 0.0, corner.vdd, xtol=1e-7)

    def rail_gate(self, corner, device, rail, current, drain=None):
        """The gate of a PMOS with its source at rail that carries current at its own VDS: into drain, or as a diode
        where drain is None."""
        def excess(gate):
            return (self.forward(corner, device, rail, gate)
                    * self.drain_factor(corner, device, rail, gate, gate if drain is None else drain) - current)
        if excess(0.0) <= 0:
            raise ModelError(f"{corner.name}: {device.role} can't carry {current * 1e6:.3g} uA from {rail:.3f} V")
        return brentq(excess, 0.0, rail, xtol=1e-7)

    def pair_source(self, corner, pair, level, current):
        """The common source of the input pair, each side carrying current with its gate at level."""
        if self.forward(corner, pair, 0.0, level) <= current:
            raise ModelError(f"{corner.name}: amp_in can't carry {current * 1e6:.3g} uA with its gate at {level:.3f} V")
        return brentq(lambda source: self.forward(corner, pair, source, level) - current, 0.0, level, xtol=1e-7)

    def miller_capacitance(self, level=1):
        """The Miller capacitor at the kit's low (0), typical (1) or high (2) capacitor corner (F)."""
        kit = self.technology.name
        if kit not in CAPACITORS:
            raise ModelError(f"no MIM capacitance for kit {kit}")
        entry, plate = CAPACITORS[kit], self.devices["amp_comp"]
        side = entry["side"][level]
        return entry["area"][level] * (plate.w + side) * (plate.l + side) + entry["perimeter"] * 2 * (plate.w + plate.l)

    def amplifier_offset(self, corner):
        """Input offset sigma of the bus amplifier from its pair and its mirror load (V). Each side carries half
        of the tail, a copy of Iref."""
        pair, load = self.devices["amp_in"], self.devices["amp_load"]
        side = self.copy_current("amp_tail") / 2
        ratio = self.gm_id_at(corner, load, side) / self.gm_id_at(corner, pair, side)
        return math.hypot(self.technology.mismatch["n"].sigma_vt(width(pair) * pair.l),
                          ratio * self.technology.mismatch["p"].sigma_vt(width(load) * load.l))

    def amplifier(self, corner, bus):
        """Operating point, headroom, systematic offset, phase margin and recovery of the bus amplifier with the
        buses at bus's lowest and highest level.
        - Headroom: the tail's VDS over its saturation voltage with both buses at their lowest, and the input pair's
          VDS over its own with both at their highest, where the pair's source rises and the load's diode holds its
          drain a VSG below vddf.
        - Systematic offset: the second stage carries the sink's copy at its gate afirst, while the load's diode
          holds aload; the first stage holds that difference through its gain gm_in/(gds_in + gds_load), so the dump
          bus stands (aload - afirst)/gain below the output bus.
        - Phase margin: the loop from damp through cg_dump, the dump bus and the amplifier, with the first stage's
          gm over the Miller capacitor, the second pole at damp (cg_dump's gate and amp_out's gate at afirst) and the
          right-half-plane zero gm_out/Cc, the capacitor low. Junction capacitances are left out.
        - Recovery: at +0 the amplifier rests at its rail, damp at vss and afirst at vddf; the tail's current slews
          the capacitor, high, back to afirst - damp at code 1."""
        pair, load, tail, out = (self.devices[role] for role in ("amp_in", "amp_load", "amp_tail", "amp_out"))
        half, sink = self.copy_current("amp_tail") / 2, self.copy_current("amp_sink")
        low, high = bus["obus_low"], bus["obus_high"]
        rail = self.filtered_rail(corner)
        source_low, source_high = (self.pair_source(corner, pair, level, half) for level in (low, high))
        tail_margin = source_low - self.saturation(corner, tail, 0.0, self.reference_gate(corner))
        aload = self.rail_gate(corner, load, rail, half)
        pair_margin = aload - source_high - self.saturation(corner, pair, source_high, high)
        damp = self.dump_gate(corner, low)
        afirst = self.rail_gate(corner, out, rail, sink, drain=damp)
        gm_in, gm_load = self.gm(corner, pair, source_low, low), self.gm(corner, load, rail, aload)
        gm_out = self.gm(corner, out, rail, afirst)
        n, p = self.curves("n", corner), self.curves("p", corner)
        gds = (gm_in / self.read(n, "gm_gds", pair.l, low - source_low, check=False)
               + gm_load / self.read(p, "gm_gds", load.l, rail - aload, check=False))
        gain = gm_in / gds
        dump = self.devices["cg_dump"]
        c_damp = self.read(p, "cgg_w", dump.l, low - damp, check=False) * width(dump)
        c_first = self.read(p, "cgg_w", out.l, rail - afirst, check=False) * width(out)
        # cg_dump follows damp at dbus with the gain gm/(gm + gmb), its source's whole derivative being gm + gmb
        follower = self.gm(corner, dump, low, damp) / ((self.forward(corner, dump, low + 1e-3, damp)
                                                         - self.forward(corner, dump, low - 1e-3, damp)) / 2e-3)
        point = {"vddf": rail, "tail_margin": tail_margin, "pair_margin": pair_margin, "aload": aload,
                 "afirst": afirst, "damp": damp, "gain": gain, "gap": (aload - afirst) / gain, "follower": follower,
                 "gm_in": gm_in, "gm_out": gm_out, "c_damp": c_damp, "c_first": c_first, "tail": 2 * half}
        return {**point, **loop_figures(point, self.miller_capacitance(0), self.miller_capacitance(2))}

    # SIGN CIRCUIT
    def cascode_bias(self, corner):
        """vcas at a corner, from the replica chain unless given."""
        if self.vcas_override is not None:
            return self.vcas_override
        return self.bias(corner)["vcas"]

    def gate_current(self, corner, high, low):
        """Current of the sign switch's transmission gate from high to low, in the pseudo-voltage form."""
        upper, lower = self.devices["sign_p"], self.devices["sign_n"]
        return (self.forward(corner, upper, high, 0.0) - self.forward(corner, upper, low, 0.0)
                + self.forward(corner, lower, low, corner.vdd) - self.forward(corner, lower, high, corner.vdd))

    def gate_drop(self, corner, low, current):
        return brentq(lambda high: self.gate_current(corner, high, low) - current, low, corner.vdd, xtol=1e-7) - low

    def switch_drop(self, corner, current, low=None):
        """Drop across the conducting transmission gate, from the measured gate scaled by width. The measured gate
        ends at iout (VDD/2). A gate that ends at low instead, the mirror's diode, is scaled by the ratio of the two
        drops in the pseudo-voltage form, which reads short switches at about half the measured drop but follows
        their common mode."""
        kit = self.technology.name
        entry = kits.get(kit)
        upper, lower = self.devices["sign_p"], self.devices["sign_n"]
        if abs(upper.l - entry.minimum_length) > 1e-9 or abs(lower.l - entry.minimum_length) > 1e-9:
            raise ModelError("the sign switches' drop is known only at the kit's minimum length")
        if kit not in SWITCH_DROPS or corner.name not in SWITCH_DROPS[kit]:
            raise ModelError(f"no measured sign switch drop for {kit} {corner.name}")
        low, high = SWITCH_DROPS[kit][corner.name]
        drop = low + (high - low) * (current - STEP) / (FULL_SCALE - STEP)
        scale = min(width(upper) / SWITCH_REFERENCE[0], width(lower) / SWITCH_REFERENCE[1])
        drop /= scale
        if low is not None:
            drop *= self.gate_drop(corner, low, current) / self.gate_drop(corner, corner.vdd / 2, current)
        return drop

    def mirror(self, corner, current=FULL_SCALE):
        """Diode VGS, systematic gain error and gain sigma of the sign mirror at a current."""
        curves = self.curves("n", corner)
        device = self.devices["mirror_in"]
        if replace(self.devices["mirror_out"], role="") != replace(device, role=""):
            raise ModelError("mirror_out must match mirror_in")
        floor = self.read(curves, "id_w", device.l, corner.vdd, check=False) * width(device)
        if floor <= current:
            raise ModelError(f"{corner.name}: the mirror can't carry {current * 1e6:.3g} uA below VDD")
        vgs = brentq(lambda value: self.read(curves, "id_w", device.l, value, check=False) * width(device) - current,
                     float(curves.table.vgs[1]), corner.vdd, xtol=1e-7)
        gm_id = self.read(curves, "gm_id", device.l, vgs)
        gds_id = gm_id / self.read(curves, "gm_gds", device.l, vgs)
        # the output sits at iout, VDD/2, and the diode at its own VGS
        error = gds_id * (corner.vdd / 2 - vgs)
        mismatch = self.technology.mismatch["n"]
        area = width(device) * device.l
        sigma = math.hypot(mismatch.sigma_beta(area), gm_id * mismatch.sigma_vt(area))
        return {"vgs": vgs, "gain": 1 + error, "gain_error": error, "gain_sigma": sigma, "gm_id": gm_id,
                "sigma_vt": mismatch.sigma_vt(area), "sigma_beta": mismatch.sigma_beta(area)}

    def mirror_charge_time(self, corner, points=41):
        """Time for one step's current to charge the gates of the mirror's diode and output, every unit, from vss to
        the diode's VGS at that current (s), from the tables' gate capacitance."""
        device, output = self.devices["mirror_in"], self.devices["mirror_out"]
        curves = self.curves("n", corner)
        levels = np.linspace(0.0, self.mirror(corner, STEP)["vgs"], points)
        per_width = [self.read(curves, "cgg_w", device.l, level, check=False) for level in levels]
        return float(np.trapezoid(per_width, levels)) * (width(device) + width(output)) / STEP

    def mirror_codes(self, corner):
        """Gain and gm/ID of the mirror at the currents of codes 0 to 7, code 0 taken at code 1's."""
        points = [self.mirror(corner, max(code, 1) * STEP) for code in range(8)]
        return {"gains": np.array([point["gain"] for point in points]),
                "gm_id": np.array([point["gm_id"] for point in points]),
                "sigma_vt": points[-1]["sigma_vt"], "sigma_beta": points[-1]["sigma_beta"],
                "dnl": float(ladder_linearity(nominal_conductances(), [point["gain"] for point in points])["dnl"])}

    # COMMON-GATE DEVICES
    def drain_factor(self, corner, device, source, gate, drain):
        """The share of the table's current (VDS = VDD/2) that a device keeps at its own VDS, from gds/ID there.
        A short cg_out works at 0.03 to 0.3 V, where its current is a fraction of the table's."""
        curves = self.curves(device.kind, corner)
        vgs = min(max(source - gate, float(curves.table.vgs[1])), corner.vdd)
        gds_id = (self.read(curves, "gm_id", device.l, vgs, check=False)
                  / self.read(curves, "gm_gds", device.l, vgs, check=False))
        return math.exp(-gds_id * (corner.vdd / 2 - max(source - drain, 0.0)))

    def cascode_current(self, corner, device, gate, source, drain):
        return (self.forward(corner, device, source, gate) * self.drain_factor(corner, device, source, gate, drain)
                - self.forward(corner, device, drain, gate))

    def cascode_source(self, corner, device, gate, drain, current):
        """The source potential of a PMOS that carries current into drain, F(source) - F(drain) in saturation and
        triode alike, with F(source) taken at the device's own VDS."""
        if self.cascode_current(corner, device, gate, corner.vdd, drain) <= current:
            raise ModelError(f"{corner.name}: {device.role} can't carry {current * 1e6:.3g} uA into {drain:.3f} V with "
                             f"its gate at {gate:.3f} V")
        return brentq(lambda source: self.cascode_current(corner, device, gate, source, drain) - current, drain,
                      corner.vdd, xtol=1e-7)

    def output_bus(self, corner, mirror=None):
        """The output bus at codes -1, +1, -7 and +7, its lowest and highest, and the saturation margin of cg_out at
        full scale on the worse side of the sign circuit. A negative code ends the sign switch at iout, a positive
        one at the mirror's diode."""
        device = self.devices["cg_out"]
        vcas = self.cascode_bias(corner)
        half = corner.vdd / 2
        levels, margins = {}, {}
        for magnitude in range(1, 8):
            current = magnitude * STEP
            diode = self.mirror(corner, current)["vgs"] if mirror is None or current != FULL_SCALE else mirror["vgs"]
            for sign, end in ((-1, half), (1, diode)):
                ocas = end + self.switch_drop(corner, current, None if sign < 0 else end)
                bus = self.cascode_source(corner, device, vcas, ocas, current)
                levels[sign * magnitude] = {"obus": bus, "ocas": ocas}
                margins[sign * magnitude] = bus - self.saturation(corner, device, bus, vcas) - ocas
        return {"obus_low": min(levels[-1]["obus"], levels[1]["obus"]),
                "obus_high": max(levels[-7]["obus"], levels[7]["obus"]),
                "cascode_margin": min(margins[-7], margins[7]), "cascode_margin_low_code": min(margins[-1], margins[1]),
                "ocas_full": max(levels[-7]["ocas"], levels[7]["ocas"]), "codes": levels, "vcas": vcas}

    def low_bus(self, corner):
        """The output bus at codes -1 and +1, the lower of the two, as output_bus gives it as obus_low."""
        device, vcas, half = self.devices["cg_out"], self.cascode_bias(corner), corner.vdd / 2
        diode = self.mirror(corner, STEP)["vgs"]
        levels = []
        for sign, end in ((-1, half), (1, diode)):
            ocas = end + self.switch_drop(corner, STEP, None if sign < 0 else end)
            levels.append(self.cascode_source(corner, device, vcas, ocas, STEP))
        return min(levels)

    # At the zero codes no current reaches the output bus and the amplifier rests at its rail (doc/dac.md), so
    # the largest dump current that the amplifier must hold is that of codes -1 and +1, at the bus's lowest.
    def dump_gate(self, corner, bus, current=IREF - STEP):
        return self.pmos_gate(corner, self.devices["cg_dump"], bus, current)

    # At -0 all of Iref leaves through cg_dump, and the output bus, which carries nothing, stands at iout's level,
    # VDD/2. A cg_dump that can't carry Iref there with its gate above the floor leaves the dump bus above the
    # output bus, and the amplifier rests at its rail until the step to -1 (doc/sizing.md, Search).
    def zero_dump_gate(self, corner):
        """damp at -0, or -inf where cg_dump can't carry Iref from VDD/2 even with its gate at vss."""
        try:
            return self.pmos_gate(corner, self.devices["cg_dump"], corner.vdd / 2, IREF)
        except ModelError:
            if self.forward(corner, self.devices["cg_dump"], corner.vdd / 2, 0.0) <= IREF:
                return -math.inf
            raise

    # SPREAD
    def spread(self, corner, bus, codes, sigmas=None, draws=DRAWS, seed=SEED, offset=None, gap=None):
        """The Monte Carlo of one corner, given its buses and the mirror's codes, which the unit does not change,
        and the amplifier's offset sigma and systematic gap, which it does not change either."""
        if sigmas is None:
            sigmas = np.maximum(self.unit_sigmas(corner, bus["obus_low"])[0],
                                self.unit_sigmas(corner, bus["obus_high"])[0])
        slopes = self.bus_slopes(corner, bus)
        offset = self.amplifier_offset(corner) if offset is None else offset
        gap = self.bus_gap(corner, bus) if gap is None else gap
        return monte_carlo(sigmas, ladder_conductances(self.devices), codes, slopes * offset, draws, seed,
                           -slopes * gap)

    def bus_slopes(self, corner, bus):
        """dF/dV of one unit at the output bus of every magnitude 0 to 7 of the negative and the positive half,
        shape (2, 8), magnitude 0 taken at 1's level."""
        return np.array([[self.bus_slope(corner, bus["codes"][sign * max(magnitude, 1)]["obus"])
                          for magnitude in range(8)] for sign in (-1, 1)])

    def bus_gap(self, corner, bus):
        """The amplifier's systematic gap obus - dbus (V), from its model."""
        return self.amplifier(corner, bus)["gap"]

    def nominal_linearity(self, corner, bus, codes):
        """Linearity without mismatch: the mirror's gain at each code and the dump bus the measured gap below the
        output bus, which moves each code's share by the unit's dF/dV at its own bus level."""
        shifts = -self.bus_slopes(corner, bus) * self.bus_gap(corner, bus)
        conductances = ladder_conductances(self.devices)
        negative = bus_currents(conductances, dump_levels=shifts[0])[0]
        positive = bus_currents(conductances, dump_levels=shifts[1])[0]
        return linearity(np.concatenate([signed_currents(negative)[..., :8],
                                         signed_currents(positive, codes["gains"])[..., 8:]], axis=-1))

    # ONE CORNER
    def evaluate(self, corner, draws=DRAWS, seed=SEED):
        mirror = self.mirror(corner)
        bus = self.output_bus(corner, mirror)
        high = self.ladder(corner, bus["obus_high"])
        low_sigmas, low_sensitivities, low_potentials = self.unit_sigmas(corner, bus["obus_low"])
        high_sigmas, high_sensitivities, _ = self.unit_sigmas(corner, bus["obus_high"])
        sigmas = np.maximum(low_sigmas, high_sigmas)
        damp = self.dump_gate(corner, bus["obus_low"])
        codes = self.mirror_codes(corner)
        nominal = self.nominal_linearity(corner, bus, codes)
        spread = self.spread(corner, bus, codes, sigmas, draws, seed)
        offset = max(self.bus_offset_dnl(corner, bus["obus_low"]), self.bus_offset_dnl(corner, bus["obus_high"]))
        tolerance = BUS_OFFSET * SYSTEMATIC_DNL / offset if offset > 0 else math.inf
        worst = int(np.argmax(sigmas))
        amplifier = self.amplifier(corner, bus)
        return {
            "vdd": corner.vdd, "temp": corner.temp,
            "n0_v": high["iref"], "n0_low_v": low_potentials["iref"], "headroom_v": corner.vdd - high["iref"],
            "ladder_drop_v": high["iref"] - bus["obus_high"],
            "obus_low_v": bus["obus_low"], "obus_high_v": bus["obus_high"], "vcas_v": bus["vcas"],
            "vmar_v": self.margin(corner),
            "obus_codes_v": {f"{code:+d}": bus["codes"][code]["obus"] for code in (-7, -1, 1, 7)},
            "cascode_margin_v": bus["cascode_margin"], "cascode_margin_low_code_v": bus["cascode_margin_low_code"],
            "damp_v": damp, "damp_zero_v": self.zero_dump_gate(corner),
            "unit_sigma_percent": float(sigmas[worst]) * 100, "unit_sigma_role": LADDER[worst],
            "unit_sigmas_percent": {role: float(value) * 100 for role, value in zip(LADDER, sigmas)},
            "unit_vt_sensitivity": float(max(np.max(np.abs(low_sensitivities)), np.max(np.abs(high_sensitivities)))),
            "mirror_vgs_v": mirror["vgs"], "mirror_gain_error_percent": mirror["gain_error"] * 100,
            "mirror_dnl_lsb": codes["dnl"],
            "mirror_gains": [float(value) for value in codes["gains"]],
            "mirror_sigma_percent": mirror["gain_sigma"] * 100,
            "mirror_charge_ns": self.mirror_charge_time(corner) * 1e9,
            "switch_drop_v": self.switch_drop(corner, FULL_SCALE),
            "lsb_ua": float(nominal["lsb"]) * 1e6,
            "fullscale_pos_ua": float(nominal["fullscale_pos"]) * 1e6,
            "fullscale_neg_ua": float(nominal["fullscale_neg"]) * 1e6,
            "dnl_lsb": float(nominal["dnl"]),
            "bus_offset_dnl_lsb": offset, "bus_tolerance_mv": tolerance * 1e3,
            "amplifier_offset_sigma_mv": self.amplifier_offset(corner) * 1e3,
            "bus_gap_mv": amplifier["gap"] * 1e3, "amp_tail_margin_v": amplifier["tail_margin"],
            "amp_pair_margin_v": amplifier["pair_margin"], "vddf_v": amplifier["vddf"],
            "phase_margin_deg": amplifier["phase_margin"], "amp_recovery_ns": amplifier["recovery"] * 1e9,
            "amp_bandwidth_mhz": amplifier["bandwidth_hz"] * 1e-6,
            "dnl_mean_lsb": spread["dnl_mean"], "dnl_sigma_lsb": spread["dnl_sigma"],
            "dnl_worst_of_samples_lsb": spread["dnl_worst_of_samples"],
            "dnl_worst_of_corner_lsb": spread["dnl_worst_of_corner"],
            "dnl_95_of_corner_lsb": pooled_quantile([spread["dnl_draws"]]),
            "_dnl_draws": spread["dnl_draws"],
            "monotonic_fraction": spread["monotonic_fraction"],
        }


def corners(technology):
    return technology.kit.corners()


def predict(technology, devices, vcas=None, draws=DRAWS, seed=SEED):
    """Figures at every corner. dnl_95_of_samples_lsb is the 95th percentile of the worst of the 120 samples of all
    corners together, the same at each corner."""
    model = Divider(technology, devices, vcas)
    figures = {corner.name: model.evaluate(corner, draws, seed) for corner in corners(technology)}
    pooled = pooled_quantile([entry.pop("_dnl_draws") for entry in figures.values()])
    for entry in figures.values():
        entry["dnl_95_of_samples_lsb"] = pooled
    return figures


# LIMITS
@dataclass(frozen=True)
class Budget:
    unit_sigma: float = math.inf
    mirror_sigma: float = MIRROR_SIGMA
    headroom: float = HEADROOM
    damp_floor: float = DAMP_FLOOR
    systematic_dnl: float = SYSTEMATIC_DNL
    dnl_limit: float = DNL_LIMIT
    mirror_error: float = MIRROR_ERROR
    mirror_charge: float = MIRROR_CHARGE
    switch_drop: float = SWITCH_DROP
    area: float = AREA
    phase_margin: float = PHASE_MARGIN
    amp_recovery: float = AMP_RECOVERY
    amp_saturation: float = AMP_SATURATION
    amp_offset: float = AMP_OFFSET
    amp_gap: float = AMP_GAP


def least_aspect(kit):
    if kit not in LEAST_ASPECT:
        raise SizeError(f"no least unit W/L for kit {kit}; haultrim size dac knows {', '.join(LEAST_ASPECT)}")
    return LEAST_ASPECT[kit]


def least_unit_length(kit):
    if kit not in LEAST_UNIT_LENGTH:
        raise SizeError(f"no least unit length for kit {kit}; haultrim size dac knows {', '.join(LEAST_UNIT_LENGTH)}")
    return LEAST_UNIT_LENGTH[kit]


def violations(kit, figures, budget=Budget()):
    """Limits that one corner's figures miss, by name. figures needs only the keys of the limits it is held to."""
    checks = {
        "unit_sigma": lambda: figures["unit_sigma_percent"] / 100 <= budget.unit_sigma,
        "mirror_sigma": lambda: figures["mirror_sigma_percent"] / 100 <= budget.mirror_sigma,
        "mirror_error": lambda: abs(figures["mirror_gain_error_percent"]) / 100 <= budget.mirror_error,
        "mirror_charge": lambda: figures["mirror_charge_ns"] * 1e-9 <= budget.mirror_charge,
        "mirror_dnl": lambda: figures["mirror_dnl_lsb"] <= budget.systematic_dnl,
        "switch_drop": lambda: figures["switch_drop_v"] <= budget.switch_drop,
        "headroom": lambda: figures["vdd"] - figures["n0_v"] >= budget.headroom,
        "damp": lambda: figures["damp_v"] >= budget.damp_floor,
        "vcas": lambda: figures["vcas_v"] >= budget.damp_floor,
        "damp_zero": lambda: figures["damp_zero_v"] >= budget.damp_floor,
        "dnl": lambda: figures["dnl_95_of_samples_lsb"] <= budget.dnl_limit,
        "aspect": lambda: figures["unit_aspect"] >= least_aspect(kit) - 1e-9,
        "area": lambda: figures["gate_area_um2"] <= budget.area,
        "amp_saturation": lambda: min(figures["amp_tail_margin_v"], figures["amp_pair_margin_v"])
        >= budget.amp_saturation,
        "amp_offset": lambda: figures["amplifier_offset_sigma_mv"] * 1e-3 <= budget.amp_offset,
        "amp_gap": lambda: abs(figures["bus_gap_mv"]) * 1e-3 <= budget.amp_gap,
        "phase_margin": lambda: figures["phase_margin_deg"] >= budget.phase_margin,
        "amp_recovery": lambda: figures["amp_recovery_ns"] * 1e-9 <= budget.amp_recovery,
    }
    missed = []
    for name, check in checks.items():
        try:
            passed = check()
        except KeyError:
            continue
        if not isinstance(passed, (bool, np.bool_)) or not passed:
            missed.append(name)
    return missed


# SEARCH
def unit_candidates(kit, shortest):
    entry = kits.get(kit)
    least, grid = rules(kit)
    shortest = max(shortest, least_unit_length(kit))
    lengths = [length for length in entry.lengths if shortest - 1e-9 <= length <= UNIT_LONGEST]
    widths = sorted({max(snap(value, grid), least) for value in UNIT_WIDTHS})
    units = [record.Device("leg2_upper", "p", w, l, nf, 1)
             for l, w, nf in itertools.product(lengths, widths, UNIT_FINGERS)]
    return sorted(units, key=lambda unit: (width(unit) * unit.l, width(unit) / unit.l, unit.nf))


def cascode_candidates(kit, role):
    least, grid = rules(kit)
    widths = sorted({max(snap(value, grid), least) for value in CASCODE_WIDTHS})
    lengths = [length for length in kits.get(kit).lengths if CASCODE_LENGTHS[role] - 1e-9 <= length <= CASCODE_LONGEST]
    devices = [record.Device(role, "p", w, l, nf, 1)
               for l, w, nf in itertools.product(lengths, widths, CASCODE_FINGERS)]
    return sorted(devices, key=lambda device: (width(device) * device.l, device.nf))


def mirror_candidates(kit):
    least, grid = rules(kit)
    widths = sorted({max(snap(value, grid), least) for value in MIRROR_WIDTHS})
    devices = [record.Device("mirror_in", "n", w, l, nf, MIRROR_UNITS)
               for l, w, nf in itertools.product(MIRROR_LENGTHS, widths, MIRROR_FINGERS)]
    return sorted(devices, key=lambda device: (width(device) * device.l, device.l))


def starting_sizes(kit):
    """The default table with the prototype's searched roles, so that each step can be evaluated before the next."""
    devices = defaults(kit)
    devices = with_unit(devices, record.Device("leg2_upper", "p", 4.0, 1.0, 1, 1))
    devices = with_mirror(devices, record.Device("mirror_in", "n", 4.0, 4.0, 1, 2))
    for role in ("cg_out", "cg_dump"):
        devices[role] = record.Device(role, "p", 10.0, kits.get(kit).minimum_length, 4, 1)
    return with_replicas(devices)


def choose_mirror(technology, devices, budget, order):
    """The mirror of least VGS at full scale at ss, then least area, within the gain sigma and error and the charge
    time of its gates at every corner."""
    chosen, chosen_vgs = None, math.inf
    failures = Counter()
    for candidate in mirror_candidates(technology.name):
        trial = with_mirror(devices, candidate)
        model = Divider(technology, trial)
        missed = []
        try:
            for corner in order:
                figures = model.mirror(corner)
                missed = violations(technology.name, {"mirror_sigma_percent": figures["gain_sigma"] * 100,
                                                      "mirror_gain_error_percent": figures["gain_error"] * 100,
                                                      "mirror_dnl_lsb": model.mirror_codes(corner)["dnl"],
                                                      "mirror_charge_ns": model.mirror_charge_time(corner) * 1e9},
                                   budget)
                if missed:
                    break
                if corner is order[0]:
                    vgs = figures["vgs"]
        except (SizeError, TableError):
            failures.update(["model"])
            continue
        failures.update(missed)
        if not missed and vgs < chosen_vgs - 1e-3:
            chosen, chosen_vgs = trial, vgs
    if chosen is None:
        raise BudgetError(f"no sign mirror of {technology.name} meets a gain sigma of {budget.mirror_sigma * 100:g} "
                          "percent and a gain error "
                          f"of {budget.mirror_error * 100:g} percent at full scale with at most "
                          f"{budget.systematic_dnl:g} LSB of DNL from its gain at each code and charges its gates "
                          f"within {budget.mirror_charge * 1e9:g} ns "
                          "(candidates missed "
                          f"{', '.join(f'{name} by {count}' for name, count in failures.most_common())})",
                          failures.most_common(1)[0][0] if failures else "model")
    return chosen


def choose_switches(technology, devices, budget, order):
    entry = kits.get(technology.name)
    for scale in SWITCH_SCALES:
        trial = {**devices,
                 "sign_p": record.Device("sign_p", "p", SWITCH_REFERENCE[0], entry.minimum_length, scale, 1),
                 "sign_n": record.Device("sign_n", "n", SWITCH_REFERENCE[1], entry.minimum_length, scale, 1)}
        model = Divider(technology, trial)
        if all(model.switch_drop(corner, FULL_SCALE) <= budget.switch_drop for corner in order):
            return trial
    raise BudgetError(f"no sign switch of {technology.name} drops less than {budget.switch_drop * 1e3:g} mV "
                      "at full scale", "switch_drop")


def choose_output_cascode(technology, devices, budget, order):
    """cg_out of least area, then fewest fingers, whose output bus at full scale at ss lies within BUS_SLACK of the
    lowest that any candidate gives, among those that keep vcas at or above the floor at every corner. A wider
    device lowers the bus until cg_out leaves saturation, where the bus is held above the sign switch by its drain,
    and from there on it adds capacitance at obus for a few millivolts."""
    buses = []
    failures = Counter()
    errors = {}
    for candidate in cascode_candidates(technology.name, "cg_out"):
        trial = with_replicas({**devices, "cg_out": candidate})
        model = Divider(technology, trial)
        try:
            missed = [name for corner in order
                      for name in violations(technology.name, {"vcas_v": model.cascode_bias(corner)}, budget)]
            bus = model.output_bus(order[0])["obus_high"]
        except (SizeError, TableError) as error:
            failures.update(["model"])
            errors.setdefault("model", str(error))
            continue
        if missed:
            failures.update(missed)
            continue
        buses.append((bus, trial))
    if not buses:
        raise BudgetError(f"no cg_out of {technology.name} keeps vcas at or above {budget.damp_floor:g} V at every "
                          f"corner (candidates missed {', '.join(f'{name} by {count}' for name, count in failures.most_common())}"
                          f"; the first model error was: {errors.get('model')})",
                          failures.most_common(1)[0][0] if failures else "model")
    return pick_within_slack(buses)


def pick_within_slack(buses, slack=None):
    """The first trial, in the candidates' order of area, whose bus lies within slack of the lowest, from
    (bus, trial) pairs."""
    slack = BUS_SLACK if slack is None else slack
    lowest = min(bus for bus, _ in buses)
    return next(trial for bus, trial in buses if bus <= lowest + slack)

def choose_unit(technology, devices, budget, order, draws=DRAWS):
    """The ladder unit of least gate area, then least ladder drop at ss, among those that meet the headroom, the
    least W/L and the area at every corner and keep the 95th percentile of the worst of SAMPLES DNL samples, with
    the amplifier's offset and each code's systematic error, within the DNL row. The DNL need not fall as the unit
    widens: a wider unit conducts more at its bus end, where the amplifier's offset moves the dump terminal, so
    candidates are taken in order of area and the first area at which one passes wins."""
    kit = technology.name
    mismatch = technology.mismatch["p"]
    base = Divider(technology, devices)
    buses = {corner.name: base.output_bus(corner) for corner in order}
    # the buses, the mirror and the amplifier do not depend on the unit
    codes = {corner.name: base.mirror_codes(corner) for corner in order}
    offsets = {corner.name: base.amplifier_offset(corner) for corner in order}
    gaps = {corner.name: base.bus_gap(corner, buses[corner.name]) for corner in order}
    feasible = []
    failures = Counter()
    least = (math.inf, None)
    for unit in unit_candidates(kit, mismatch.shortest):
        area = width(unit) * unit.l
        if feasible and area > feasible[0][0] + 1e-9:
            break
        if violations(kit, {"unit_aspect": width(unit) / unit.l}, budget):
            continue
        trial = with_unit(devices, unit)
        # the unit's own beta mismatch is a floor under its current sigma
        missed = violations(kit, {"unit_sigma_percent": 100 * mismatch.sigma_beta(area) / math.sqrt(2),
                                  "gate_area_um2": gate_area(trial)}, budget)
        if missed:
            failures.update(missed)
            continue
        model = Divider(technology, trial)
        drop, spreads = None, []
        try:
            for corner in order:
                bus = buses[corner.name]
                top = model.ladder(corner, bus["obus_high"])["iref"]
                missed = violations(kit, {"vdd": corner.vdd, "n0_v": top}, budget)
                if missed:
                    break
                sigmas = np.maximum(model.unit_sigmas(corner, bus["obus_low"])[0],
                                    model.unit_sigmas(corner, bus["obus_high"])[0])
                missed = violations(kit, {"unit_sigma_percent": float(np.max(sigmas)) * 100}, budget)
                if missed:
                    break
                spreads.append(model.spread(corner, bus, codes[corner.name], sigmas, draws,
                                            offset=offsets[corner.name], gap=gaps[corner.name])["dnl_draws"])
                if drop is None:
                    drop = top - bus["obus_high"]
            if not missed:
                dnl = pooled_quantile(spreads)
                least = min(least, (dnl, unit), key=lambda entry: entry[0])
                missed = violations(kit, {"dnl_95_of_samples_lsb": dnl}, budget)
        except (SizeError, TableError):
            failures.update(["model"])
            continue
        if missed:
            failures.update(missed)
            continue
        feasible.append((area, drop, unit))
    if not feasible:
        binding = failures.most_common(1)[0][0] if failures else "model"
        closest = ""
        if least[1] is not None:
            closest = (f"; the least 95th percentile was {least[0]:.3f} LSB, with {least[1].nf} fingers of "
                       f"{least[1].w:g}/{least[1].l:g} um")
        missed = ", ".join(f"{name} by {count}" for name, count in failures.most_common())
        raise BudgetError(f"no ladder unit of {kit} keeps the 95th percentile of the worst DNL of {SAMPLES} samples "
                          f"within {budget.dnl_limit:g} LSB with {budget.headroom:g} V of headroom "
                          f"and a W/L of at least {least_aspect(kit):g} (candidates missed {missed}{closest})", binding)
    return with_unit(devices, pick_unit(feasible))


def pick_unit(feasible):
    """The unit of least area, then least drop, then fewest fingers, among entries (area, drop, unit)."""
    return min(feasible, key=lambda entry: (entry[0], entry[1], entry[2].nf))[2]


# The replicas hold damp near vmar where the dump device carries the most, whatever its size, so damp is met by
# the margin: a wider follower sits lower below its threshold and lifts vmar.
# The follower grows by the width of its fingers up to twice the default's (8 um, the widest NMOS of the row it
# sits in), then by their count, so that its row keeps every device within reach of the substrate taps above and
# below it (LU.2 on SKY130).
MARGIN_SIZES = ((1, 1), (2, 1), (2, 2))  # (finger width, fingers), times the default follower's


def margin_size(follower, scale):
    """The follower scaled by (finger width, fingers)."""
    return replace(follower, w=follower.w * scale[0], nf=follower.nf * scale[1])


def choose_dump_cascode(technology, devices, budget, order):
    """cg_dump, with its replica, and the narrowest margin follower that keep damp at or above the floor at every
    corner, choosing the cg_dump of least area, then fewest fingers, whose output bus at ss lies within BUS_SLACK of
    the lowest that any such candidate gives. The replica sets the output bus at codes -1 and +1 a VSG of the dump
    device above vmar, so a wider cg_dump leaves the ladder more headroom, by a few millivolts once it is wide, while
    its gate loads the amplifier. Every candidate is held at every corner before the lowest bus is taken, so that a
    candidate that meets the floor at ss alone sets no bus that the others are held to."""
    failures = {}
    follower = devices["margin_follower"]
    feasible = []
    for candidate in cascode_candidates(technology.name, "cg_dump"):
        # damp at -0 depends on cg_dump alone, so it is held first, once for all sizes of the follower
        try:
            zero = Divider(technology, with_replicas({**devices, "cg_dump": candidate}))
            missed = [name for corner in order
                      for name in violations(technology.name, {"damp_zero_v": zero.zero_dump_gate(corner)}, budget)]
        except (SizeError, TableError) as error:
            failures.setdefault("model", str(error))
            continue
        if missed:
            failures.setdefault("damp_zero", candidate)
            continue
        for scale in MARGIN_SIZES:
            trial = with_replicas({**devices, "cg_dump": candidate,
                                   "margin_follower": margin_size(follower, scale)})
            model = Divider(technology, trial)
            buses, missed = [], []
            try:
                for corner in order:
                    buses.append(model.low_bus(corner))
                    missed = violations(technology.name, {"damp_v": model.dump_gate(corner, buses[-1])}, budget)
                    if missed:
                        break
            except (SizeError, TableError) as error:
                failures.setdefault("model", str(error))
                break
            if not missed:
                feasible.append((buses[0], trial))
                break
            failures.setdefault("damp", candidate)
    if not feasible:
        raise BudgetError(f"no cg_dump of {technology.name} with a margin follower of up to "
                          f"{margin_size(follower, MARGIN_SIZES[-1]).nf} fingers of "
                          f"{margin_size(follower, MARGIN_SIZES[-1]).w:g} um keeps the amplifier's output above "
                          f"{budget.damp_floor:g} V at {(IREF - STEP) * 1e6:g} uA and at {IREF * 1e6:g} uA from "
                          "VDD/2 at -0", _binding(failures, ("damp", "damp_zero")))
    return pick_within_slack(feasible)


# BUS AMPLIFIER SEARCH
# The tail and the sink are copies of the reference diode. The input pair and load are the pair of least gate
# area, then least offset, whose offset sigma stays within AMP_OFFSET and which keep the tail and the pair in
# saturation at every corner. The second stage and the Miller capacitor are then the least systematic gap, then
# the smallest plate, then the least gate area, that keep the phase margin and the recovery at every corner.
def with_copies(devices):
    """amp_tail and amp_sink as copies of ref_in: its length and finger width, at AMP_TAIL and AMP_SINK."""
    reference = devices["ref_in"]
    copied = dict(devices)
    for role, current in (("amp_tail", AMP_TAIL), ("amp_sink", AMP_SINK)):
        total = width(reference) * current / IREF
        fingers = max(1, round(total / reference.w))
        copied[role] = record.Device(role, "n", round(total / fingers, 3), reference.l, fingers, 1)
    return copied


def amplifier_candidates(kit, role, kind, widths, fingers, lengths):
    least, grid = rules(kit)
    widths = sorted({max(snap(value, grid), least) for value in widths})
    shortest = kits.get(kit).minimum_length
    return [record.Device(role, kind, w, l, nf, 1)
            for l, w, nf in itertools.product([max(length, shortest) for length in lengths], widths, fingers)]


def plate_candidates(kit):
    """Plates (w, l) in order of area: squares up to the kit's largest height, then wider plates at that height."""
    largest = COMP_LARGEST[kit]
    plates = [(side, side) for side in COMP_SIDES if side <= largest + 1e-9]
    plates += [(side, largest) for side in COMP_SIDES if side > largest + 1e-9]
    return sorted(plates, key=lambda plate: (plate[0] * plate[1], plate[0]))


def plate_area(devices):
    plate = devices["amp_comp"]
    return plate.w * plate.l


def choose_input(technology, devices, budget, order):
    """The input pair and load of least gate area, then least offset, whose offset sigma stays within the budget
    and which keep the tail and the pair in saturation, at every corner."""
    kit = technology.name
    model = Divider(technology, devices)
    half = model.copy_current("amp_tail") / 2
    tail = devices["amp_tail"]
    mismatch = technology.mismatch
    points = {}
    for corner in order:
        bus = model.output_bus(corner)
        points[corner.name] = (bus["obus_low"], bus["obus_high"], model.filtered_rail(corner),
                               model.saturation(corner, tail, 0.0, model.reference_gate(corner)))
    pairs = {}
    for pair in amplifier_candidates(kit, "amp_in", "n", AMP_WIDTHS, AMP_FINGERS, AMP_LENGTHS):
        figures = []
        try:
            for corner in order:
                low, high, _, saturation = points[corner.name]
                source_low, source_high = (model.pair_source(corner, pair, level, half) for level in (low, high))
                if source_low - saturation < budget.amp_saturation:
                    break
                figures.append((source_high + model.saturation(corner, pair, source_high, high),
                                model.gm_id_at(corner, pair, half)))
        except (SizeError, TableError):
            continue
        if len(figures) == len(order):
            pairs[pair] = figures
    loads = {}
    for load in amplifier_candidates(kit, "amp_load", "p", AMP_WIDTHS, AMP_FINGERS, AMP_LENGTHS):
        try:
            loads[load] = [(model.rail_gate(corner, load, points[corner.name][2], half),
                            model.gm_id_at(corner, load, half)) for corner in order]
        except (SizeError, TableError):
            continue
    entries, failures = [], Counter()
    for (pair, pair_figures), (load, load_figures) in itertools.product(pairs.items(), loads.items()):
        if any(aload - top < budget.amp_saturation
               for (top, _), (aload, _) in zip(pair_figures, load_figures)):
            failures.update(["amp_saturation"])
            continue
        sigma_pair = mismatch["n"].sigma_vt(width(pair) * pair.l)
        sigma_load = mismatch["p"].sigma_vt(width(load) * load.l)
        offset = max(math.hypot(sigma_pair, load_gm_id / pair_gm_id * sigma_load)
                     for (_, pair_gm_id), (_, load_gm_id) in zip(pair_figures, load_figures))
        missed = violations(kit, {"amplifier_offset_sigma_mv": offset * 1e3}, budget)
        if missed:
            failures.update(missed)
            continue
        entries.append((2 * width(pair) * pair.l + 2 * width(load) * load.l, offset, pair, load))
    if not entries:
        raise BudgetError(f"no amplifier input pair and load of {kit} keep an offset sigma within "
                          f"{budget.amp_offset * 1e3:g} mV and the tail and the pair in saturation at every corner "
                          f"(candidates missed {', '.join(f'{name} by {count}' for name, count in failures.most_common())})",
                          failures.most_common(1)[0][0] if failures else "amp_saturation")
    _, _, pair, load = min(entries, key=lambda entry: (entry[0], entry[1]))
    return {**devices, "amp_in": pair, "amp_load": load}


def choose_second_stage(technology, devices, budget, order):
    """amp_out and the Miller capacitor: the least systematic gap, to 0.1 mV, then the smallest plate, then the
    least gate area, that keeps the phase margin with the capacitor low and the recovery with it high at every
    corner. A second stage at the load's current density holds afirst at aload, which leaves no systematic gap,
    and where the first stage loses its gain, as at SKY130 ss, -40 C and 1.62 V, it leaves damp between its rails:
    one at four times the load's density there sent damp to vddf, cut off the dump device and gave a DNL of
    5.97 LSB, while one at the load's density gave 0.089 LSB (doc/sizing.md, Search)."""
    kit = technology.name
    chosen, failures = None, Counter()
    # the buses do not depend on the amplifier
    base = Divider(technology, devices)
    buses = [base.output_bus(corner) for corner in order]
    for out in amplifier_candidates(kit, "amp_out", "p", OUT_WIDTHS, OUT_FINGERS, OUT_LENGTHS):
        trial = {**devices, "amp_out": out}
        model = Divider(technology, trial)
        try:
            points = [model.amplifier(corner, bus) for corner, bus in zip(order, buses)]
        except (SizeError, TableError):
            failures.update(["model"])
            continue
        gap = max(abs(point["gap"]) for point in points)
        missed = violations(kit, {"bus_gap_mv": gap * 1e3}, budget)
        if missed:
            failures.update(missed)
            continue
        for plate in plate_candidates(kit):
            sized = {**trial, "amp_comp": record.Device("amp_comp", "c", plate[0], plate[1], 1, 1)}
            sized_model = Divider(technology, sized)
            low, high = sized_model.miller_capacitance(0), sized_model.miller_capacitance(2)
            missed = []
            for point in points:
                loop = loop_figures(point, low, high)
                missed = violations(kit, {"phase_margin_deg": loop["phase_margin"],
                                          "amp_recovery_ns": loop["recovery"] * 1e9}, budget)
                if missed:
                    break
            if not missed:
                key = (round(gap * 1e4), plate[0] * plate[1], width(out) * out.l)
                if chosen is None or key < chosen[0]:
                    chosen = (key, sized)
                break
            failures.update(missed)
            if "amp_recovery" in missed:
                break
    if chosen is None:
        raise BudgetError(f"no second stage and Miller capacitor of {kit} keep a phase margin of "
                          f"{budget.phase_margin:g} degrees and recover from the rail within "
                          f"{budget.amp_recovery * 1e9:g} ns at every corner (candidates missed "
                          f"{', '.join(f'{name} by {count}' for name, count in failures.most_common())})",
                          failures.most_common(1)[0][0] if failures else "model")
    return chosen[1]


def choose_amplifier(technology, devices, budget, order):
    """Tail and sink as copies of Iref, then the input pair and load, then the second stage and the capacitor."""
    devices = with_copies(devices)
    devices = choose_input(technology, devices, budget, order)
    return choose_second_stage(technology, devices, budget, order)


def _binding(failures, names):
    for name in names:
        if name in failures:
            return name
    return "model"


def size(technology, budget=Budget(), draws=DRAWS):
    """Mirror, switches, dump cascode with the margin, output cascode and ladder unit, in that order, each the best
    that meets its limits; then every limit on the whole record."""
    order = sorted(corners(technology), key=lambda corner: {"ss": 0, "tt": 1}.get(corner.name, 2))

    # INPUTS
    # The search takes a candidate's SizeError as a miss, so a missing or garbled input is read here first.
    technology.mismatch
    for corner in order:
        for polarity in ("n", "p"):
            technology.curves(polarity, corner.name)

    devices = starting_sizes(technology.name)
    devices = choose_mirror(technology, devices, budget, order)
    devices = choose_switches(technology, devices, budget, order)
    devices = choose_dump_cascode(technology, devices, budget, order)
    devices = choose_output_cascode(technology, devices, budget, order)
    devices = choose_amplifier(technology, devices, budget, order)
    devices = choose_unit(technology, devices, budget, order, draws)
    # Each step held its own limits on the sizes chosen before it, and a later step moves the buses, so every limit
    # is held again on the whole record.
    unit = ladder_unit(devices)
    for name, figures in predict(technology, devices, draws=draws).items():
        missed = violations(technology.name, {**figures, "unit_aspect": width(unit) / unit.l,
                                              "gate_area_um2": gate_area(devices)}, budget)
        if missed:
            raise BudgetError(f"the sizing of {technology.name} misses {', '.join(missed)} at {name} once every device "
                              f"is chosen (95th percentile of the worst DNL of {SAMPLES} samples "
                              f"{figures['dnl_95_of_samples_lsb']:.3f} LSB, n0 {figures['n0_v']:.3f} V, damp "
                              f"{figures['damp_v']:.3f} V)", missed[0])
    return devices


# RECORD
def record_text(kit, devices, origin):
    header = [f"# Sizing of ht_dac on {kit}, {origin}.",
              "# W is the width of one finger in um, L in um. A device of \"units\" > 1 is drawn as that many "
              "equal instances.",
              "# Every ladder role is one unit of the same size, and the record keeps them apart so that a fault "
              "can plant one."]
    return shared_record_text(kit, devices, ROLES, header, NOTES)


def write_record(path, kit, devices, origin):
    return shared_write_record(path, kit, CELL, devices, ROLES, record_text(kit, devices, origin))


# REPORT
LIMITS_OF_THE_MODEL = [
    "The ladder is exact in the pseudo-voltage model, so the nominal DNL comes from the mirror's gain at "
    "each code alone. "
    "BSIM4 (SKY130) divides with an error that the model does not hold, 3 to 4 percent of a step with the sized unit.",
    "The ladder is fed Iref, while the SKY130 copy of Iref (ref_feed) feeds it 0.96 of Iref, so the SKY130 step and "
    "full scale lie 4 percent over the bench's.",
    "The mirror's gain error at low current comes from the tables' gds at VDS = VDD/2, scaled by length beyond 4 um.",
    "vcas and vmar are solved from the bias devices with their bulks at vdd, while the replicas' bulk is vddf, "
    "some 0.1 V lower at ss with the amplifier's current through filter_res.",
    "The amplifier's offset comes from the threshold mismatch of its input pair and mirror load. Its gap, headroom, "
    "phase margin and recovery come from the tables at one width, without junction capacitances or the narrow-width "
    "shift of the threshold, and the recovery leaves out the time that obus takes to rise (doc/sizing.md).",
]


def report(technology, devices, budget=None, mode="size", source=None, draws=DRAWS, seed=SEED):
    predictions = predict(technology, devices, draws=draws, seed=seed)
    unit = ladder_unit(devices)
    kit = technology.name
    for figures in predictions.values():
        figures["missed"] = violations(kit,
                                       {**figures, "unit_aspect": width(unit) / unit.l,
                                        "gate_area_um2": gate_area(devices)}, budget or Budget())
    worst = {
        "unit_sigma_percent": max(entry["unit_sigma_percent"] for entry in predictions.values()),
        "headroom_v": min(entry["headroom_v"] for entry in predictions.values()),
        "dnl_worst_of_samples_lsb": max(entry["dnl_worst_of_samples_lsb"] for entry in predictions.values()),
        "dnl_95_of_samples_lsb": max(entry["dnl_95_of_samples_lsb"] for entry in predictions.values()),
        "bus_offset_dnl_lsb": max(entry["bus_offset_dnl_lsb"] for entry in predictions.values()),
    }
    budget_entry = None
    if budget is not None:
        budget_entry = {"unit_sigma_percent": budget.unit_sigma * 100 if math.isfinite(budget.unit_sigma) else None,
                        "mirror_sigma_percent": budget.mirror_sigma * 100,
                        "headroom_v": budget.headroom, "damp_floor_v": budget.damp_floor,
                        "dnl_limit_lsb": budget.dnl_limit, "mirror_error_percent": budget.mirror_error * 100,
                        "mirror_charge_ns": budget.mirror_charge * 1e9,
                        "switch_drop_mv": budget.switch_drop * 1e3, "least_aspect": least_aspect(kit),
                        "gate_area_um2": budget.area, "amp_offset_mv": budget.amp_offset * 1e3,
                        "amp_gap_mv": budget.amp_gap * 1e3, "phase_margin_deg": budget.phase_margin,
                        "amp_recovery_ns": budget.amp_recovery * 1e9, "amp_saturation_v": budget.amp_saturation}
    return {
        "kit": kit, "cell": CELL, "mode": mode, "source": source,
        "vcas_v": [min(entry["vcas_v"] for entry in predictions.values()),
                   max(entry["vcas_v"] for entry in predictions.values())],
        "monte_carlo": {"draws": draws, "seed": seed, "samples": SAMPLES},
        "budget": budget_entry,
        "devices": {role: {"type": device.kind, "w": device.w, "l": device.l, "nf": device.nf, "units": device.units}
                    for role, device in devices.items()},
        "unit_aspect": width(unit) / unit.l,
        "gate_area_um2": {"ladder": gate_area(devices, set(LADDER) | {"ladder_dummy"}),
                          "sign": gate_area(devices,
                                            {"mirror_in", "mirror_out", "mirror_dummy", "sign_p", "sign_n",
                                             "mirror_off", "cg_out", "cg_dump"}),
                          "cell": gate_area(devices)},
        "worst": worst,
        "corners": predictions,
        "limits_of_the_model": LIMITS_OF_THE_MODEL,
    }


def zero_text(damp):
    """damp at -0 for the report; -inf, where cg_dump can't carry Iref even with its gate at vss, reads 'rail'."""
    return "rail" if damp == -math.inf else f"{damp:.3f}"


def markdown(summary):
    title = "sized" if summary["mode"] == "size" else "predicted"
    lines = [f"# {summary['cell']} on {summary['kit']}, {title}", ""]
    areas = summary["gate_area_um2"]
    if summary["budget"]:
        budget = summary["budget"]
        sigma = ("" if budget["unit_sigma_percent"] is None
                 else f"unit current sigma at most {budget['unit_sigma_percent']:g} percent, ")
        lines += [f"Budget: {sigma}n0 at least "
                  f"{budget['headroom_v']:g} V below VDD, "
                  f"damp at least {budget['damp_floor_v']:g} V at codes -1 and +1 and at -0, and vcas at least "
                  f"{budget['damp_floor_v']:g} V, 95th percentile of the worst DNL of "
                  f"{summary['monte_carlo']['samples']} samples at most "
                  f"{budget['dnl_limit_lsb']:g} LSB, unit W/L at least {budget['least_aspect']:g}, mirror gain sigma "
                  f"at most {budget['mirror_sigma_percent']:g} percent "
                  f"and gain error at most {budget['mirror_error_percent']:g} percent, mirror gate charge at one "
                  f"step within {budget['mirror_charge_ns']:g} ns, sign switch drop at most "
                  f"{budget['switch_drop_mv']:g} mV at full scale, "
                  f"gate area at most {budget['gate_area_um2']:g} um2, amplifier offset sigma at most "
                  f"{budget['amp_offset_mv']:g} mV and gap at most {budget['amp_gap_mv']:g} mV, tail and pair at "
                  f"least {budget['amp_saturation_v']:g} V over saturation, phase margin at least "
                  f"{budget['phase_margin_deg']:g} degrees with the capacitor low, recovery from the rail within "
                  f"{budget['amp_recovery_ns']:g} ns with it high.", ""]
    else:
        lines += [f"Record {summary['source']}.", ""]
    lines += [f"Gate area {areas['cell']:.0f} um2 ({areas['ladder']:.0f} um2 in the ladder and its dummies, "
              f"{areas['sign']:.0f} um2 in the "
              f"common-gate devices and the sign circuit). vcas {summary['vcas_v'][0]:g} to "
              f"{summary['vcas_v'][1]:g} V. 95th percentile of the worst DNL of {summary['monte_carlo']['samples']} "
              f"samples, all corners: {summary['worst']['dnl_95_of_samples_lsb']:.3f} LSB. "
              f"Monte Carlo of {summary['monte_carlo']['draws']} draws, seed {summary['monte_carlo']['seed']}.", ""]
    lines += ["| Device | Type | W (um) | L (um) | nf | units |", "|---|---|---|---|---|---|"]
    for role in ("leg2_upper", "cg_out", "cg_dump", "mirror_in", "sign_p", "sign_n"):
        device = summary["devices"][role]
        lines.append(f"| {role} | {device['type']} | {device['w']:g} | {device['l']:g} | {device['nf']} | "
                     f"{device['units']} |")
    lines += ["", "| Corner | vcas (V) | obus at -7 (V) | obus at -1 (V) | obus at +1 (V) | obus at +7 (V) |",
              "|---|---|---|---|---|---|"]
    for name, entry in summary["corners"].items():
        codes = entry["obus_codes_v"]
        lines.append(f"| {name} | {entry['vcas_v']:.3f} | {codes['-7']:.3f} | {codes['-1']:.3f} | {codes['+1']:.3f} | "
                     f"{codes['+7']:.3f} |")
    lines += ["", "| Corner | VDD (V) | obus (V) | n0 (V) | damp (V) | damp at -0 (V) | cg_out saturation margin at full scale (mV) | "
                  "Switch drop (mV) | Unit sigma (%) | "
              "Mirror VGS (V) | Mirror gain error (%) | Mirror sigma (%) | Mirror gate charge at one step (ns) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, entry in summary["corners"].items():
        lines.append(f"| {name} | {entry['vdd']:g} | {entry['obus_low_v']:.3f} to {entry['obus_high_v']:.3f} | "
                     f"{entry['n0_low_v']:.3f} to {entry['n0_v']:.3f} | "
                     f"{entry['damp_v']:.3f} | {zero_text(entry['damp_zero_v'])} | {entry['cascode_margin_v'] * 1e3:.0f} | "
                     f"{entry['switch_drop_v'] * 1e3:.0f} | {entry['unit_sigma_percent']:.2f} | "
                     f"{entry['mirror_vgs_v']:.3f} | "
                     f"{entry['mirror_gain_error_percent']:+.2f} | {entry['mirror_sigma_percent']:.2f} | "
                     f"{entry['mirror_charge_ns']:.0f} |")
    lines += ["", "| Corner | Step (uA) | Full scale + (uA) | Full scale - (uA) | DNL, nominal (LSB) | DNL, 5 mV "
                  "between buses (LSB) | "
              "Bus difference for 0.05 LSB (mV) | Amplifier offset sigma (mV) | DNL mean (LSB) | Step sigma, "
              "largest (LSB) | "
              "DNL, median worst of 40 (LSB) | DNL, 95th percentile of the worst of 40 (LSB) | Missed |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, entry in summary["corners"].items():
        lines.append(f"| {name} | {entry['lsb_ua']:.3f} | {entry['fullscale_pos_ua']:.2f} | "
                     f"{entry['fullscale_neg_ua']:.2f} | {entry['dnl_lsb']:.3f} | "
                     f"{entry['bus_offset_dnl_lsb']:.3f} | {entry['bus_tolerance_mv']:.1f} | "
                     f"{entry['amplifier_offset_sigma_mv']:.1f} | "
                     f"{entry['dnl_mean_lsb']:.3f} | {entry['dnl_sigma_lsb']:.3f} | "
                     f"{entry['dnl_worst_of_corner_lsb']:.3f} | {entry['dnl_95_of_corner_lsb']:.3f} | "
                     f"{', '.join(entry['missed']) or 'none'} |")
    lines += ["", "| Device | Type | W (um) | L (um) | nf |", "|---|---|---|---|---|"]
    for role in ("amp_in", "amp_load", "amp_tail", "amp_out", "amp_sink", "amp_comp"):
        device = summary["devices"][role]
        lines.append(f"| {role} | {device['type']} | {device['w']:g} | {device['l']:g} | {device['nf']} |")
    lines += ["", "| Corner | Amplifier offset sigma (mV) | Gap obus - dbus (mV) | Tail over saturation (mV) | "
                  "Pair over saturation (mV) | vddf (V) | Phase margin, capacitor low (deg) | "
                  "Bandwidth (MHz) | Recovery, capacitor high (ns) |", "|---|---|---|---|---|---|---|---|---|"]
    for name, entry in summary["corners"].items():
        lines.append(f"| {name} | {entry['amplifier_offset_sigma_mv']:.2f} | {entry['bus_gap_mv']:+.3f} | "
                     f"{entry['amp_tail_margin_v'] * 1e3:.0f} | {entry['amp_pair_margin_v'] * 1e3:.0f} | "
                     f"{entry['vddf_v']:.3f} | {entry['phase_margin_deg']:.1f} | {entry['amp_bandwidth_mhz']:.1f} | "
                     f"{entry['amp_recovery_ns']:.0f} |")
    lines += ["", "Limits of the model:", ""] + [f"- {text}" for text in summary["limits_of_the_model"]]
    return "\n".join(lines) + "\n"
