import itertools
import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq
from scipy.stats import norm

from haultrim import kits, netlist, record
from haultrim.size import BudgetError, SizeError
from haultrim.size import record_text as shared_record_text, write_record as shared_write_record
from haultrim.tableformat import TableError

CELL = "ht_comparator"

# BENCH CONDITIONS
OVERDRIVE = 10e-3     # V beyond the trip point, as the offset bench times the delay
CLOCK_EDGE = 100e-12  # s, rise of the bench's clock
OUTPUT_LOAD = 10e-15  # F on out
SUPPLY_STEP = 0.05    # of VDD
SAMPLES = 40          # mismatch samples of a psrr row

# RELEASE INTEGRAL
RELEASE_GRID = 361       # points of the VGS grid
RELEASE_STEP = 10e-12    # s, longest step
RELEASE_EXPONENT = 0.1   # largest change of the weight's exponent in one step
RELEASE_DECAY = 10.0     # e-folds of the weight after its peak
RELEASE_LONGEST = 50e-9  # s

# WIRING
# Capacitance per net from the extracted SKY130 layout of the hand sizing (doc/comparator.md), in F: fn and out to
# nets that hold still, fn to the tail node, and the couplings fn to fp and outp to outn. SG13G2 has no layout yet,
# so it takes the same figures.
WIRING = {
    "layout": {"fn": 11.9e-15, "fn_tail": 4.0e-15, "fn_fp": 5.4e-15, "out": 25.8e-15, "out_out": 9.0e-15},
    "schematic": {"fn": 0.0, "fn_tail": 0.0, "fn_fp": 0.0, "out": 0.0, "out_out": 0.0},
}

# BUDGET
# A probe of the offset bench, like a late comparison of the loop, decides far below 10 mV of overdrive, and the
# regeneration adds its time to the delay at 10 mV. A first SKY130 sizing at 5 ns sent most of its ss probes past
# the bench's 6 ns window, so the delay keeps half a nanosecond more margin.
SIGMA_BUDGET = 2e-3    # V at the worst corner
DELAY_BUDGET = 4.5e-9  # s at the worst corner

# DEFAULT SIZES
# type, width of one finger (um), length in minimum lengths of the kit, fingers, units
DEFAULTS = {
    "tail_pre": ("n", 1.0, 10 / 3, 1, 1),
    "in_p": ("n", 4.0, 14 / 3, 4, 2),
    "in_n": ("n", 4.0, 14 / 3, 4, 2),
    "reset_pre": ("p", 1.0, 1, 1, 1),
    "tail_latch": ("p", 2.0, 1, 2, 1),
    "latch_p": ("p", 0.5, 2, 4, 1),
    "latch_n": ("n", 0.5, 2, 4, 1),
    "reset_latch": ("n", 0.5, 10 / 3, 4, 1),
    "clk_inv_p": ("p", 2.0, 1, 1, 1),
    "clk_inv_n": ("n", 1.0, 1, 1, 1),
    "sr_p": ("p", 2.0, 1, 1, 1),
    "sr_n": ("n", 0.5, 1, 1, 1),
    "sr_keep": ("p", 0.5, 15, 1, 1),
    "buf_p": ("p", 2.0, 1, 1, 1),
    "buf_n": ("n", 1.0, 1, 1, 1),
}

NOTES = {
    "tail_pre": "preamplifier tail, clk",
    "in_p": "input device on inp, drain fn",
    "in_n": "input device on inn, drain fp",
    "reset_pre": "fn and fp to vdd while clk is low",
    "tail_latch": "latch tail, clkb",
    "latch_p": "cross-coupled PMOS",
    "latch_n": "cross-coupled NMOS",
    "reset_latch": "outp and outn to vss while fn and fp are high",
    "sr_p": "NOR latch, series PMOS",
    "sr_n": "NOR latch, parallel NMOS",
    "sr_keep": "long PMOS with its gate at vss, keeps sr1 and sr2 at vdd while both series PMOS are off",
    "buf_p": "output inverter",
}

# SIZE RULES
# minimum width of one finger (um) and drawing grid (um)
RULES = {"sky130": (0.42, 0.01), "sg13g2": (0.15, 0.01)}

# SEARCH GRID
PAIR_WIDTHS = (1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0)  # um, one finger
PAIR_SHAPES = ((1, 4), (2, 2), (2, 4), (4, 2), (4, 4), (8, 2))  # fingers, units; total fingers a multiple of 8
PAIR_LONGEST = 2.0  # um
TAIL_WIDTHS = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
TAIL_LONGEST = 1.0


class ModelError(SizeError):
    pass


def rules(kit):
    if kit not in RULES:
        raise SizeError(f"no size rules for kit {kit}; haultrim size knows {', '.join(RULES)}")
    return RULES[kit]


# SIZES
def snap(value, grid):
    return round(round(value / grid) * grid, 6)


def defaults(kit):
    entry = kits.get(kit)
    _, grid = rules(kit)
    return {role: record.Device(role, kind, w, max(snap(l * entry.minimum_length, grid), entry.minimum_length), nf,
                                units)
            for role, (kind, w, l, nf, units) in DEFAULTS.items()}


def check_device(kit, role, device):
    """A device on the kit's grid and within its minimum width and length."""
    least, grid = rules(kit)
    for name, value in (("w", device.w), ("l", device.l)):
        if abs(value / grid - round(value / grid)) > 1e-6:
            raise SizeError(f"{role}: {name} = {value:g} um is off the {grid:g} um grid of {kit}")
    if device.w < least - 1e-9:
        raise SizeError(f"{role}: w = {device.w:g} um is below the {least:g} um minimum of {kit}")
    minimum = kits.get(kit).minimum_length
    if device.l < minimum - 1e-9:
        raise SizeError(f"{role}: l = {device.l:g} um is below the {minimum:g} um minimum of {kit}")


def check_sizes(kit, devices):
    """Every device on the kit's grid and within its minimum width and length."""
    for role, device in devices.items():
        check_device(kit, role, device)
        if device.nf < 1 or device.units < 1:
            raise SizeError(f"{role}: nf and units must be at least 1")
    if replace(devices["in_p"], role="") != replace(devices["in_n"], role=""):
        raise SizeError("in_p and in_n must be sized alike")


def width(device):
    """Total width of one role, every unit."""
    return device.w * device.nf * device.units


def gate_area(devices):
    """Gate area of the whole cell in um2, every instance of the topology counted."""
    return sum(width(devices[role]) * devices[role].l for _, role, *_ in netlist.COMPARATOR)


def triode(x):
    x = min(max(x, 0.0), 1.0)
    return x * (2 - x)


def rss(*terms):
    return math.sqrt(sum(term * term for term in terms))


# MODEL
class Comparator:
    """Operating points, offset and delay of the double-tail comparator from the gm/ID tables."""

    def __init__(self, technology, devices, parasitics="layout", shared=None):
        if parasitics not in WIRING:
            raise SizeError(f"parasitics must be one of {', '.join(WIRING)}")
        self.technology = technology
        self.devices = devices
        self.wiring = WIRING[parasitics]
        self.shared = {} if shared is None else shared  # latch and logic figures, fixed while searching
        missing = sorted(set(DEFAULTS) - set(devices))
        if missing:
            raise SizeError(f"the sizing has no {', '.join(missing)}")

    def nmos(self, corner):
        return self.technology.curves("n", corner.name)

    def pmos(self, corner):
        return self.technology.curves("p", corner.name)

    # TRIODE DEVICES
    # The tables hold currents at VDS = VDD/2. A switch whose drain sits near its source takes that current,
    # scaled by the square-law triode factor in VDS/Vov relative to the table's own VDS.
    def switch_current(self, curves, device, vgs, vds):
        vt = curves.at("vt", device.l, curves.vdd / 2, check=False)
        overdrive = vgs - vt
        if overdrive <= 0:
            raise ModelError(f"{device.role}: VGS = {vgs:.3f} V does not reach VT = {vt:.3f} V")
        saturated = curves.at("id_w", device.l, vgs) * width(device)
        return saturated * triode(vds / overdrive) / triode(curves.vdd / 2 / overdrive)

    # PREAMPLIFIER BIAS
    # The input devices' sources sit at the tail node with their bulk at vss, so their threshold rises by
    # (n - 1) times the tail voltage, n from the table's weak-inversion gm/ID. The tail and the pair are solved
    # for one current.
    def preamplifier(self, corner, vdd, clock=None):
        nmos = self.nmos(corner)
        tail, pair = self.devices["tail_pre"], self.devices["in_p"]
        cm = corner.vdd / 2
        clock = vdd if clock is None else clock
        slope = nmos.slope_factor(pair.l)

        def pair_current(node):
            return 2 * nmos.at("id_w", pair.l, cm - slope * node) * width(pair)

        def balance(node):
            return self.switch_current(nmos, tail, clock, node) - pair_current(node)

        top = (cm - nmos.table.vgs[1]) / slope
        if balance(top) <= 0:
            raise ModelError(f"{corner.name}: the tail carries no current at clk = {clock:.3f} V")
        node = brentq(balance, 1e-6, top, xtol=1e-6)
        vgs = cm - slope * node
        return {"tail_node_v": node, "tail_current": pair_current(node), "pair_vgs_v": vgs,
                "pair_gm_id": nmos.at("gm_id", pair.l, vgs), "slope_factor": slope}

    # LATCH BIAS
    # Before the release, mrl holds outp and outn near vss, so each latch PMOS conducts with its gate near vss,
    # in series with the shared latch tail in triode.
    def latch(self, corner, vdd):
        nmos, pmos = self.nmos(corner), self.pmos(corner)
        tail, upper, lower, reset = (self.devices[role] for role in ("tail_latch", "latch_p", "latch_n", "reset_latch"))

        def upper_current(vsg, check=True):
            return pmos.at("id_w", upper.l, vsg, check=check) * width(upper)

        def drop_balance(drop):
            return self.switch_current(pmos, tail, vdd, drop) - 2 * upper_current(vdd - drop, check=False)

        drop = brentq(drop_balance, 1e-6, vdd / 2, xtol=1e-7)
        upper_vsg = vdd - drop
        current = upper_current(upper_vsg)
        held = nmos.at("id_w", reset.l, vdd) * width(reset)
        if current >= held:
            raise ModelError(f"{corner.name}: the latch reset pair carries {held * 1e6:.0f} uA, less than the "
                             f"{current * 1e6:.0f} uA of each latch PMOS, so it can't hold the outputs")
        release = nmos.vgs_for_current(width(reset), reset.l, current)
        reset_vt = nmos.at("vt", reset.l, nmos.vdd / 2)
        # The latch regenerates once the outputs reach the latch NMOS threshold. The latch PMOS then sits near
        # VSG = 1 V, inside the SKY130 pfet's irregular band at some corners, so its transconductance is left out
        # on every kit and the time constant is an upper bound.
        regeneration = nmos.at("vt", lower.l, nmos.vdd / 2)
        gm_lower = nmos.at("gm_id", lower.l, regeneration) * nmos.at("id_w", lower.l, regeneration) * width(lower)
        return {"latch_tail_drop_v": drop, "latch_current": current,
                "latch_gm_id": pmos.at("gm_id", upper.l, upper_vsg),
                "release_v": release, "reset_vt_v": reset_vt, "reset_gm_id": nmos.at("gm_id", reset.l, release),
                "regeneration_v": regeneration, "gm_latch": gm_lower,
                "latch_n_gm_id": nmos.at("gm_id", lower.l, regeneration)}

    # CAPACITANCE
    # Capacitances are read at a bias without the PMOS check, which concerns currents only.
    def capacitances(self, corner, vdd, preamplifier, latch):
        nmos, pmos = self.nmos(corner), self.pmos(corner)
        d = self.devices

        def cgg(curves, role, vgs):
            return curves.at("cgg_w", d[role].l, min(max(vgs, 0.0), curves.vdd), check=False) * width(d[role])

        def cgd(curves, role, vgs):
            return abs(curves.at("cgd_w", d[role].l, min(max(vgs, 0.0), curves.vdd), check=False)) * width(d[role])

        # mrl's gate charge is taken over the fall of fn from VDD to its threshold
        steps = [latch["reset_vt_v"] + (vdd - latch["reset_vt_v"]) * index / 8 for index in range(9)]
        reset_gate = sum(cgg(nmos, "reset_latch", vgs) for vgs in steps) / len(steps)
        fn = (cgd(nmos, "in_p", preamplifier["pair_vgs_v"]) + cgd(pmos, "reset_pre", 0.0) + reset_gate
              + self.wiring["fn"] + self.wiring["fn_tail"])

        # the cross-coupled gate-drain capacitance counts three times for a differential swing
        low = latch["regeneration_v"]
        high = vdd - latch["latch_tail_drop_v"] - low
        out = (cgg(nmos, "latch_n", low) + cgg(pmos, "latch_p", high)
               + 3 * (cgd(nmos, "latch_n", low) + cgd(pmos, "latch_p", high))
               + cgd(nmos, "reset_latch", latch["reset_vt_v"]) + cgg(nmos, "sr_n", low) + cgg(pmos, "sr_p", vdd - low)
               + self.wiring["out"])

        middle = vdd / 2
        q = (2 * cgd(nmos, "sr_n", middle) + cgd(pmos, "sr_p", middle)
             + cgg(nmos, "sr_n", middle) + cgg(pmos, "sr_p", middle))
        qb = q + cgg(nmos, "buf_n", middle) + cgg(pmos, "buf_p", middle)
        output = cgd(nmos, "buf_n", middle) + cgd(pmos, "buf_p", middle) + OUTPUT_LOAD
        # A coupling between the two sides of a pair carries no charge while both move together, and twice its
        # value when they move apart.
        return {"fn": fn, "fn_diff": fn + 2 * self.wiring["fn_fp"], "out": out,
                "out_diff": out + 2 * self.wiring["out_out"],
                "reset_overlap": cgd(pmos, "reset_pre", 0.0), "q": q, "qb": qb, "output": output}

    # SR LATCH AND BUFFER
    # Each stage moves its node by VDD/2 with the driver's saturation current. out falls through three stages,
    # the middle one on the two series PMOS, and rises through two.
    def logic(self, corner, vdd, caps):
        nmos, pmos = self.nmos(corner), self.pmos(corner)
        d = self.devices
        pull_down = nmos.at("id_w", d["sr_n"].l, vdd) * width(d["sr_n"])
        pull_up = pmos.at("id_w", d["sr_p"].l, vdd) * width(d["sr_p"]) / 2
        buffer_down = nmos.at("id_w", d["buf_n"].l, vdd) * width(d["buf_n"])
        buffer_up = pmos.at("id_w", d["buf_p"].l, vdd) * width(d["buf_p"])
        half = vdd / 2
        rising = caps["qb"] * half / pull_down + caps["output"] * half / buffer_up
        falling = caps["q"] * half / pull_down + caps["qb"] * half / pull_up + caps["output"] * half / buffer_down
        return max(rising, falling)

    # CLOCK EDGE
    # While clk rises, mrp1 and mrp2 hold fn and fp at VDD until they can no longer carry the pair's current.
    # A threshold mismatch moves that moment by dVT over the clock's slew, while the pair draws the current
    # it has at that moment.
    def held_current(self, corner, vdd):
        pmos = self.pmos(corner)
        reset = self.devices["reset_pre"]

        def reset_current(clock):
            return pmos.at("id_w", reset.l, vdd - clock, check=False) * width(reset)

        def shortfall(clock):
            try:
                side = self.preamplifier(corner, vdd, clock)["tail_current"] / 2
            except ModelError:
                side = 0.0
            return reset_current(clock) - side

        top = vdd - pmos.table.vgs[1]
        if shortfall(top) >= 0:
            return 0.0
        clock = brentq(shortfall, 0.0, top, xtol=1e-3)
        return reset_current(clock)

    # START OF A DECISION
    # While clk is low the tail is off and the tail node floats up until the input pair is off, which we take
    # as the level where the pair's equivalent VGS reaches zero. After the edge the tail pulls the node down to
    # its operating point, and the pair's channel forms. In saturation the source supplies 60 percent of the
    # channel charge and the drain 40 percent (Ward and Dutton), so the tail removes the source's share with the
    # overlap charge, and fn and fp are first pushed above VDD by the drain's share.
    def start(self, corner, vdd, preamplifier):
        nmos = self.nmos(corner)
        pair, tail = self.devices["in_p"], self.devices["tail_pre"]
        node = preamplifier["tail_node_v"]
        reset_node = corner.vdd / 2 / preamplifier["slope_factor"]
        points = 17
        vgs = [preamplifier["pair_vgs_v"] * index / (points - 1) for index in range(points)]
        floor = nmos.at("cgg_w", pair.l, 0.0)
        excess = [nmos.at("cgg_w", pair.l, value) - floor for value in vgs]
        inversion = width(pair) * sum((excess[index] + excess[index + 1]) / 2 * (vgs[index + 1] - vgs[index])
                                      for index in range(points - 1))
        overlap = width(pair) * abs(nmos.at("cgd_w", pair.l, 0.0)) * (reset_node - node)
        levels = [node + (reset_node - node) * index / 8 for index in range(9)]
        pulled = sum(self.switch_current(nmos, tail, vdd, level) for level in levels) / len(levels)
        return {"reset_node_v": reset_node, "t_settle": 2 * (0.6 * inversion + overlap) / pulled,
                "drain_charge": 0.4 * inversion}

    # RELEASE
    # The outputs' difference obeys C_diff dV/dt = (gm_lp + gm_ln - gds_mrl) V + i, and the decision weighs a current
    # i injected at some moment by exp(-integral of that rate) from then on (doc/sizing.md). The latch PMOS
    # transconductance is taken at its bias before the release, where its table may be read.
    def release_tables(self, corner, vdd):
        key = ("release", corner.name, vdd)
        if key not in self.shared:
            nmos = self.nmos(corner)
            reset, lower = self.devices["reset_latch"], self.devices["latch_n"]
            grid = np.linspace(0.0, nmos.vdd, RELEASE_GRID)
            lower_current = np.array([nmos.at("id_w", lower.l, value) for value in grid]) * width(lower)
            self.shared[key] = {
                "pitch": grid[1],
                "reset_current": [float(value)
                                  for value in np.array([nmos.at("id_w", reset.l, value)
                                                         for value in grid]) * width(reset)],
                "reset_vt": nmos.at("vt", reset.l, nmos.vdd / 2),
                "reset_slope": 1 / nmos.peak_gm_id(reset.l),  # n UT
                "table_vds": nmos.vdd / 2,
                "lower_current": [float(value) for value in lower_current],
                "lower_gm": [float(value)
                             for value in np.array([nmos.at("gm_id", lower.l, value)
                                                    for value in grid]) * lower_current],
            }
        return self.shared[key]

    def release(self, corner, vdd, latch, caps, peak, slew, floor):
        tables = self.release_tables(corner, vdd)
        pitch, last = tables["pitch"], len(tables["reset_current"]) - 1
        vt, slope, reference = tables["reset_vt"], tables["reset_slope"], tables["table_vds"]

        def read(values, at):
            position = min(max(at / pitch, 0.0), last - 1e-9)
            index = int(position)
            return values[index] + (values[index + 1] - values[index]) * (position - index)

        # mrl from the table's saturation current and the square-law triode factor, with an overdrive that stays
        # smooth through weak inversion
        def reset_current(gate, drain):
            saturated = read(tables["reset_current"], gate)
            rise = math.exp(min((gate - vt) / (2 * slope), 50.0))
            overdrive = 2 * slope * math.log1p(rise)
            x, ratio = drain / overdrive, reference / overdrive
            shape = x * (2 - x) if x < 1 else 1.0
            shape_reference = ratio * (2 - ratio) if ratio < 1 else 1.0
            current = saturated * shape / shape_reference
            gds = saturated * (2 - 2 * x) / overdrive / shape_reference if x < 1 else 0.0
            return current, gds

        def reset_gm(gate, drain):
            delta = 1e-3
            return (reset_current(gate + delta, drain)[0] - reset_current(gate - delta, drain)[0]) / (2 * delta)

        upper = latch["latch_current"]
        gm_upper = latch["latch_gm_id"] * upper
        common, differential = caps["out"], caps["out_diff"]
        gate = vdd
        if reset_current(gate, vdd / 2)[0] + read(tables["lower_current"], vdd / 2) <= upper:
            raise ModelError(f"{corner.name}: mrl does not hold the outputs against the latch PMOS with fn at VDD")
        level = brentq(lambda value: reset_current(gate, value)[0] + read(tables["lower_current"], value) - upper, 1e-6,
                       vdd / 2, xtol=1e-6)

        # The common mode takes linearised backward Euler steps, which stay stable where mrl's gds is large.
        time = exponent = 0.0
        lowest = (0.0, gate)
        rows = []
        while exponent - lowest[0] < RELEASE_DECAY:
            if time > RELEASE_LONGEST:
                raise ModelError(f"{corner.name}: the latch does not regenerate within {RELEASE_LONGEST * 1e9:g} ns "
                                 "of the release")
            current, gds = reset_current(gate, level)
            gm = reset_gm(gate, level)
            gm_lower = read(tables["lower_gm"], level)
            growth = (gm_upper + gm_lower - gds) / differential
            rows.append((time, gate, gm, gm_lower, exponent))
            if exponent < lowest[0]:
                lowest = (exponent, gate)
            step = min(RELEASE_STEP, RELEASE_EXPONENT / max(abs(growth), 1e-3))
            level += step * (upper - current
                             - read(tables["lower_current"], level)) / (common + step * (gds + gm_lower))
            exponent += growth * step
            gate = max(gate - slew * step, floor)
            time += step

        times, gates, gm, gm_lower, exponents = np.array(rows).T
        weight = np.exp(lowest[0] - exponents)

        def integral(values):
            return float(np.trapezoid(weight * values, times))

        return {"conversion": integral(gm), "signal": integral(gm * (peak - gates)),
                "span": integral(np.ones_like(times)),
                "latch_n": integral(gm_lower), "turn_v": lowest[1]}

    # ONE CORNER
    def evaluate(self, corner, vdd=None, with_loads=True):
        vdd = corner.vdd if vdd is None else vdd
        mismatch = self.technology.mismatch
        d = self.devices
        pre = self.preamplifier(corner, vdd)
        key = (corner.name, vdd)
        if ("latch",) + key not in self.shared:
            self.shared[("latch",) + key] = self.latch(corner, vdd)
        lat = self.shared[("latch",) + key]
        caps = self.capacitances(corner, vdd, pre, lat)
        if ("logic",) + key not in self.shared:
            self.shared[("logic",) + key] = self.logic(corner, vdd, caps)
        side = pre["tail_current"] / 2

        # preamplifier peak and gain
        begin = self.start(corner, vdd, pre)
        lift = (begin["drain_charge"] + caps["reset_overlap"] * vdd
                - self.wiring["fn_tail"] * (begin["reset_node_v"] - pre["tail_node_v"]))
        peak = vdd + lift / caps["fn"]
        share = caps["fn"] / caps["fn_diff"]
        release = self.release(corner, vdd, lat, caps, peak, side / caps["fn"], pre["tail_node_v"])
        gain = pre["pair_gm_id"] * share * release["signal"] / release["conversion"]

        # delay
        swing = peak - lat["reset_vt_v"]
        integration = caps["fn"] * swing / side
        release_time = caps["out"] * lat["regeneration_v"] / lat["latch_current"]
        transfer = lat["latch_current"] * caps["fn_diff"] / (side * caps["out_diff"])
        tau = caps["out_diff"] / lat["gm_latch"]
        imbalance = transfer * pre["pair_gm_id"] * share * swing * OVERDRIVE
        regeneration = tau * math.log(vdd / 2 / imbalance) if imbalance < vdd / 2 else 0.0
        logic = self.shared[("logic",) + key]

        # offset, input-referred, for one sigma of each pair's mismatch
        n, p = mismatch["n"], mismatch["p"]

        def area(role):
            return width(d[role]) * d[role].l

        pair = rss(n.sigma_vt(area("in_p")), n.sigma_beta(area("in_p")) / pre["pair_gm_id"])
        held = self.held_current(corner, vdd) if with_loads else 0.0
        loads = p.sigma_vt(area("reset_pre")) * held / caps["fn_diff"] * CLOCK_EDGE / vdd / gain
        reset = rss(n.sigma_vt(area("reset_latch")), n.sigma_beta(area("reset_latch")) / lat["reset_gm_id"]) / gain
        upper = (rss(lat["latch_gm_id"] * p.sigma_vt(area("latch_p")), p.sigma_beta(area("latch_p")))
                 * lat["latch_current"])
        latch_p = upper * release["span"] / release["conversion"] / gain
        latch_n = (rss(n.sigma_vt(area("latch_n")), n.sigma_beta(area("latch_n")) / lat["latch_n_gm_id"])
                   * release["latch_n"] / release["conversion"] / gain)
        terms = {"pair": pair, "loads": loads, "reset_latch": reset, "latch_p": latch_p, "latch_n": latch_n}

        return {
            "vdd": vdd, "cm": corner.vdd / 2, **pre, **lat, "gain": gain,
            "c_fn": caps["fn"], "c_out": caps["out"], "tau": tau, "peak_v": peak, "share": share,
            "turn_v": release["turn_v"],
            "reset_node_v": begin["reset_node_v"], "t_settle": begin["t_settle"],
            "t_integration": integration, "t_release": release_time, "t_regeneration": regeneration, "t_logic": logic,
            "delay": begin["t_settle"] + integration + release_time + regeneration + logic,
            "terms": terms, "sigma": rss(*terms.values()),
        }

    def predict(self, corner):
        """Figures of one corner, with the supply rejection from the offset shift at 5 percent below VDD."""
        nominal = self.evaluate(corner)
        # The tables end at the corner's VDD, so the shift is taken below it only and the rise is assumed to mirror it.
        lowered = self.evaluate(corner, corner.vdd * (1 - SUPPLY_STEP))
        shifts = {name: lowered["terms"][name] - value for name, value in nominal["terms"].items()}
        step = SUPPLY_STEP * corner.vdd
        shift = rss(*shifts.values())
        latch_shift = rss(*(value for name, value in shifts.items() if name != "pair"))
        worst = norm.ppf((1 + 0.5 ** (1 / SAMPLES)) / 2)  # median of the largest |z| in SAMPLES draws
        return {
            "vdd": corner.vdd, "temp": corner.temp, "cm": corner.vdd / 2,
            "offset_sigma_mv": nominal["sigma"] * 1e3,
            "offset_terms_mv": {name: value * 1e3 for name, value in nominal["terms"].items()},
            "delay_ns": nominal["delay"] * 1e9,
            "delay_parts_ns": {name: nominal[f"t_{name}"] * 1e9
                               for name in ("settle", "integration", "release", "regeneration", "logic")},
            "psrr_db": 20 * math.log10(step / shift),
            "psrr_latch_db": 20 * math.log10(step / latch_shift),
            "psrr_worst_of_samples_db": 20 * math.log10(step / (worst * shift)),
            "tail_current_ua": nominal["tail_current"] * 1e6,
            "tail_node_v": nominal["tail_node_v"],
            "pair_gm_id": nominal["pair_gm_id"],
            "gain": nominal["gain"],
            "peak_v": nominal["peak_v"],
            "share": nominal["share"],
            "turn_v": nominal["turn_v"],
            "c_fn_ff": nominal["c_fn"] * 1e15,
            "c_out_ff": nominal["c_out"] * 1e15,
            "latch_current_ua": nominal["latch_current"] * 1e6,
            "release_v": nominal["release_v"],
            "reset_vt_v": nominal["reset_vt_v"],
            "tau_ps": nominal["tau"] * 1e12,
        }


def corners(technology):
    return technology.kit.corners()


def predict(technology, devices, parasitics="layout"):
    model = Comparator(technology, devices, parasitics)
    return {corner.name: model.predict(corner) for corner in corners(technology)}


# SEARCH
@dataclass(frozen=True)
class Budget:
    sigma: float = SIGMA_BUDGET  # V
    delay: float = DELAY_BUDGET  # s


def candidates(kit, shortest_pair=0.0):
    """Input pairs and preamplifier tails on the search grid, the pair's fingers a multiple of 8 in all."""
    entry = kits.get(kit)
    least, grid = rules(kit)
    pair_lengths = [length for length in entry.lengths if shortest_pair - 1e-9 <= length <= PAIR_LONGEST]
    tail_lengths = [length for length in entry.lengths if length <= TAIL_LONGEST]
    tail_widths = sorted({max(snap(value, grid), least) for value in TAIL_WIDTHS})
    for length, finger, (fingers, units) in itertools.product(pair_lengths, PAIR_WIDTHS, PAIR_SHAPES):
        pair = record.Device("in_p", "n", finger, length, fingers, units)
        for tail_length, tail_width in itertools.product(tail_lengths, tail_widths):
            yield pair, record.Device("tail_pre", "n", tail_width, tail_length, 1, 1)


def with_preamplifier(devices, pair, tail):
    return {**devices, "in_p": pair, "in_n": replace(pair, role="in_n"), "tail_pre": tail}


def size(technology, budget=Budget(), parasitics="layout", base=None):
    """The sizing of least gate area, then least tail current, that meets the budget at every corner."""
    kit = technology.name
    base = defaults(kit) if base is None else base
    order = sorted(corners(technology), key=lambda corner: {"ss": 0, "tt": 1}.get(corner.name, 2))
    mismatch = technology.mismatch["n"]
    shared = {}
    # The input pair stays within the lengths that the Pelgrom fit covers, because shorter SKY130 nfets match
    # worse than A_VT says (doc/matching.md).
    options = sorted(candidates(kit, mismatch.shortest), key=lambda option: gate_area(with_preamplifier(base, *option)))

    chosen, chosen_area, chosen_current = None, None, None
    least_sigma, least_delay, least_bound = math.inf, math.inf, math.inf
    sigma_met = delay_met = False
    failures = []
    for pair, tail in options:
        devices = with_preamplifier(base, pair, tail)
        area = gate_area(devices)
        if chosen is not None and area > chosen_area + 1e-9:
            break

        # the pair's own threshold mismatch is a floor under the offset at every corner
        bound = mismatch.sigma_vt(width(pair) * pair.l)
        least_bound = min(least_bound, bound)
        if bound > budget.sigma:
            continue

        model = Comparator(technology, devices, parasitics, shared)
        worst_sigma = worst_delay = 0.0
        current = None
        try:
            for corner in order:
                # The loads term is small and slow to solve, so it is added only where the rest meets the budget.
                figures = model.evaluate(corner, with_loads=False)
                if figures["sigma"] <= budget.sigma:
                    figures = model.evaluate(corner)
                worst_sigma = max(worst_sigma, figures["sigma"])
                worst_delay = max(worst_delay, figures["delay"])
                if corner.name == "tt":
                    current = figures["tail_current"]
                if worst_sigma > budget.sigma or worst_delay > budget.delay:
                    break
        except (SizeError, TableError) as error:
            failures.append(str(error))
            continue
        least_sigma = min(least_sigma, worst_sigma)
        least_delay = min(least_delay, worst_delay)
        sigma_met |= worst_sigma <= budget.sigma
        delay_met |= worst_delay <= budget.delay
        if worst_sigma <= budget.sigma and worst_delay <= budget.delay:
            if chosen is None or current < chosen_current:
                chosen, chosen_area, chosen_current = devices, area, current

    if chosen is not None:
        return chosen

    # BINDING CONSTRAINT
    target = f"offset sigma {budget.sigma * 1e3:g} mV and delay {budget.delay * 1e9:g} ns"
    if least_bound > budget.sigma:
        raise BudgetError(f"no sizing of {kit} meets {target}: offset sigma binds, since the largest input pair alone "
                          f"gives {least_bound * 1e3:.3g} mV from its threshold mismatch", "offset_sigma")
    if not math.isfinite(least_sigma):
        raise BudgetError(f"no sizing of {kit} could be evaluated; the last error was: "
                          f"{failures[-1] if failures else 'none'}", "model")
    if not sigma_met:
        raise BudgetError(f"no sizing of {kit} meets {target}: offset sigma binds, the least predicted being "
                          f"{least_sigma * 1e3:.3g} mV", "offset_sigma")
    if not delay_met:
        raise BudgetError(f"no sizing of {kit} meets {target}: delay binds, the least predicted being "
                          f"{least_delay * 1e9:.3g} ns", "delay")
    raise BudgetError(f"no sizing of {kit} meets {target}: offset sigma and delay bind together, though "
                      "each is met alone", "offset_sigma_and_delay")


# RECORD
def record_text(kit, devices, origin):
    header = [f"# Sizing of the double-tail comparator on {kit}, {origin}.",
              "# W is the width of one finger in um, L in um. A device of \"units\" > 1 is drawn as that many "
              "equal instances."]
    return shared_record_text(kit, devices, list(DEFAULTS), header, NOTES)


def write_record(path, kit, devices, origin):
    return shared_write_record(path, kit, CELL, devices, list(devices), record_text(kit, devices, origin))


# REPORT
def report(technology, devices, parasitics, budget=None, mode="size", source=None):
    predictions = predict(technology, devices, parasitics)
    worst = {
        "offset_sigma_mv": max(entry["offset_sigma_mv"] for entry in predictions.values()),
        "delay_ns": max(entry["delay_ns"] for entry in predictions.values()),
        "psrr_db": min(entry["psrr_db"] for entry in predictions.values()),
    }
    return {
        "kit": technology.name, "cell": CELL, "mode": mode, "source": source, "parasitics": parasitics,
        "wiring_ff": {net: value * 1e15 for net, value in WIRING[parasitics].items()},
        "budget": None if budget is None else {"offset_sigma_mv": budget.sigma * 1e3, "delay_ns": budget.delay * 1e9},
        "devices": {role: {"type": device.kind, "w": device.w, "l": device.l, "nf": device.nf, "units": device.units}
                    for role, device in devices.items()},
        "gate_area_um2": gate_area(devices),
        "worst": worst,
        "corners": predictions,
    }


def markdown(summary):
    lines = [f"# {summary['cell']} on {summary['kit']}, {'sized' if summary['mode'] == 'size' else 'predicted'}", ""]
    if summary["budget"]:
        lines += [f"Budget: offset sigma at most {summary['budget']['offset_sigma_mv']:g} mV and delay at most "
                  f"{summary['budget']['delay_ns']:g} ns at the worst corner. Gate area "
                  f"{summary['gate_area_um2']:.1f} um2.", ""]
    else:
        lines += [f"Record {summary['source']}. Gate area {summary['gate_area_um2']:.1f} um2.", ""]
    wiring = summary["wiring_ff"]
    lines += [f"Parasitics: {summary['parasitics']} (wiring on fn and fp {wiring['fn']:g} fF to still nets, "
              f"{wiring['fn_tail']:g} fF to the tail node and "
              f"{wiring['fn_fp']:g} fF between them; on outp and outn {wiring['out']:g} fF to still nets and "
              f"{wiring['out_out']:g} fF between them).", ""]
    lines += ["| Device | Type | W (um) | L (um) | nf | units |", "|---|---|---|---|---|---|"]
    for role in ("in_p", "tail_pre", "reset_latch", "latch_p", "latch_n"):
        device = summary["devices"][role]
        lines.append(f"| {role} | {device['type']} | {device['w']:g} | {device['l']:g} | {device['nf']} | "
                     f"{device['units']} |")
    lines += ["", "| Corner | VDD (V) | Tail (uA) | Pair gm/ID (S/A) | Gain | Offset sigma (mV) | Delay (ns) | PSRR, "
                  "one sigma (dB) | PSRR, worst of 40 (dB) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for name, entry in summary["corners"].items():
        lines.append(f"| {name} | {entry['vdd']:g} | {entry['tail_current_ua']:.1f} | {entry['pair_gm_id']:.1f} | "
                     f"{entry['gain']:.1f} | "
                     f"{entry['offset_sigma_mv']:.2f} | {entry['delay_ns']:.2f} | {entry['psrr_db']:.1f} | "
                     f"{entry['psrr_worst_of_samples_db']:.1f} |")
    lines += ["", "| Corner | Pair | Loads | Reset pair | Latch PMOS | Latch NMOS |", "|---|---|---|---|---|---|"]
    for name, entry in summary["corners"].items():
        terms = entry["offset_terms_mv"]
        cells = [f"{terms[key]:.3f}" for key in ("pair", "loads", "reset_latch", "latch_p", "latch_n")]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"
