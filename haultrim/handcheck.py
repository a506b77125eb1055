import math
from dataclasses import dataclass
from pathlib import Path

from haultrim import ROOT, kits, spice
from haultrim.characterise import WIDTH, thermal_voltage
from haultrim.lookup import Table

CORNER = "tt"
LENGTH = 1.0  # um, a grid length of every table
OVERDRIVE = 0.4  # V above VT, where the square law gives gm/ID = 5 S/A
FIT_OVERDRIVE = 0.3  # V above VT, where mu Cox is taken
UNDERDRIVE = 0.1  # V below VT
HALF_SPAN = 0.05  # V, either side of the weak point, for the slope factor n

# BANDS OF TABLE OVER HAND
# Strong gm/ID: with mobility degradation and velocity saturation folded into one theta, the square law
# overestimates gm/ID by (1 + theta Vov) / (1 + theta Vov / 2). For theta up to 1 /V at Vov = 0.4 V the table
# lies between 0.85 and 1 of 2/Vov, and 3 percent above 1 is left for the spline and the VT read at another bias.
# Strong ID/W: mu Cox comes from the .op current at FIT_OVERDRIVE, and the square law carries it to OVERDRIVE.
# With theta the table lies at (1 + 0.3 theta) / (1 + 0.4 theta) of the hand current, down to 0.93 for theta of
# 1 /V, and 3 percent either way is left for the spline and for VT, which moves the ratio by 1.7 percent a 10 mV.
# Weak gm/ID: the secant of ln(ID) over 100 mV centred on the point gives the local slope while gm/ID changes
# by a few S/A across the span, to within a few percent.
# Weak ID/W: the exponential through the two points lies below the current at the midpoint by about
# HALF_SPAN * (fall of gm/ID over the span) / 4, because ln(ID) bends over towards moderate inversion, which
# stays under 10 percent while gm/ID falls by less than 8 S/A over the span.
BANDS = {
    ("strong", "gm_id"): (0.85, 1.03),
    ("strong", "id_w"): (0.90, 1.03),
    ("weak", "gm_id"): (0.95, 1.05),
    ("weak", "id_w"): (0.98, 1.10),
}
POINTS = ("strong", "weak")
QUANTITIES = ("gm_id", "id_w")


class HandCheckError(RuntimeError):
    pass


def within(ratio, band):
    """A NaN ratio is outside every band."""
    low, high = band
    return low <= ratio <= high


@dataclass(frozen=True)
class Point:
    kit: str
    device: str
    name: str  # strong or weak
    vgs: float  # V, VSG for PMOS
    table: dict  # gm_id and id_w read from the table
    hand: dict  # gm_id and id_w of the hand model

    def ratio(self, quantity):
        return self.table[quantity] / self.hand[quantity]

    def passed(self, quantity=None):
        names = [quantity] if quantity else QUANTITIES
        return all(within(self.ratio(name), BANDS[self.name, name]) for name in names)


@dataclass(frozen=True)
class Hand:
    kit: str
    device: str
    vdd: float
    temp: float
    vt: float  # V, printed vth
    n: float  # weak-inversion slope factor
    mu_cox: float  # A/V2
    points: dict  # strong or weak to (VGS, gm/ID, ID/W)


# DECK
# Every device of the kit sits in one deck, so the models load once. The first .op at VGS = VDD/2 gives VT, and
# the gates are then moved relative to it. Each op makes a new plot, so VT is read back from op1.

def deck(kit):
    entry = kits.get(kit)
    tt = entry.nominal()
    lines = [f"* hand check of the {kit} tables", *entry.models(tt.process), f".temp {tt.temp:g}"]
    control = [".control", "op"]
    for index, device in enumerate(entry.devices.values(), 1):
        sign = 1 if device.polarity == "n" else -1
        probe = entry.probe.format(instance=f"xm{index}", model=device.model)
        lines += [
            f"xm{index} d{index} g{index} 0 0 {device.model} {entry.size(WIDTH, LENGTH)}",
            f"vg{index} g{index} 0 {sign * tt.vdd / 2:g}",
            f"vd{index} d{index} 0 {sign * tt.vdd / 2:g}",
        ]
        control += [f"let vt{index} = abs({probe}[vth])", f"print vt{index}"]
    biases = (("low", -UNDERDRIVE - HALF_SPAN), ("high", -UNDERDRIVE + HALF_SPAN), ("fit", FIT_OVERDRIVE),
              ("strong", OVERDRIVE))
    for bias, offset in biases:
        for index, device in enumerate(entry.devices.values(), 1):
            sign = 1 if device.polarity == "n" else -1
            step = f"+ {offset:g}" if offset > 0 else f"- {-offset:g}"
            control += [f"let gate{index} = {sign} * (op1.vt{index} {step})", f"alter vg{index} dc = $&gate{index}"]
        control.append("op")
        for index in range(1, len(entry.devices) + 1):
            control += [f"let {bias}_vgs{index} = abs(v(g{index}))",
                        f"let {bias}_id{index} = abs(vd{index}#branch)",
                        f"print {bias}_vgs{index} {bias}_id{index}"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def operating_points(kit):
    """ngspice's printed output of the deck."""
    return spice.run(kit, deck(kit))


# HAND MODEL

def hand(kit, output):
    """The hand figures of every device of the kit from the printed .op output."""
    entry = kits.get(kit)
    tt = entry.nominal()
    found = spice.values(output)
    thermal = thermal_voltage(tt.temp)
    figures = {}
    for index, name in enumerate(entry.devices, 1):
        def read(key):
            key = f"{key}{index}"
            if key not in found:
                raise HandCheckError(f"{kit} {name}: the .op output has no {key}")
            return found[key]

        vt = read("vt")
        if not 0 < vt < tt.vdd:
            raise HandCheckError(f"{kit} {name}: vth = {vt:g} V lies outside 0 to {tt.vdd:g} V")
        low, high, fit, strong = ((read(f"{bias}_vgs"), read(f"{bias}_id"))
                                  for bias in ("low", "high", "fit", "strong"))
        if not (0 < low[1] < high[1] < fit[1] < strong[1] and 0 <= low[0] < high[0] < vt < fit[0] < strong[0]):
            currents = ", ".join(f"{point[1]:g}" for point in (low, high, fit, strong))
            gates = ", ".join(f"{point[0]:g}" for point in (low, high, fit, strong))
            raise HandCheckError(f"{kit} {name}: currents {currents} A at VGS {gates} V do not rise from below "
                                 f"VT = {vt:g} V to above it")

        # weak inversion, one exponential through both points
        slope = math.log(high[1] / low[1]) / (high[0] - low[0])
        n = 1 / (slope * thermal)
        if n < 1:
            raise HandCheckError(f"{kit} {name}: slope factor n = {n:.3f} below 1 from the .op currents")
        weak_vgs = (low[0] + high[0]) / 2
        weak_id = low[1] * math.exp(slope * (weak_vgs - low[0]))

        # strong inversion, square law
        overdrive = strong[0] - vt
        mu_cox = 2 * LENGTH * fit[1] / (WIDTH * (fit[0] - vt)**2)
        figures[name] = Hand(
            kit=kit, device=name, vdd=tt.vdd, temp=tt.temp, vt=vt, n=n, mu_cox=mu_cox,
            points={
                "strong": (strong[0], 2 / overdrive, mu_cox * overdrive**2 / (2 * LENGTH)),
                "weak": (weak_vgs, 1 / (n * thermal), weak_id / WIDTH),
            },
        )
    return figures


# TABLE AGAINST HAND

def compare(figures, table):
    """Both points of one device, read from its table."""
    expected = {"kit": figures.kit, "device": figures.device, "corner": CORNER, "w": WIDTH, "vds": figures.vdd / 2,
                "temp": figures.temp}
    for key, value in expected.items():
        held = getattr(table, key)
        if held != value and not (isinstance(value, float) and math.isclose(held, value, rel_tol=1e-9)):
            raise HandCheckError(f"{figures.kit} {figures.device}: the table has {key} = {held}, "
                                 f"the hand check needs {value}")
    points = []
    for name in POINTS:
        vgs, gm_id, id_w = figures.points[name]
        read = {quantity: table.at_vgs(quantity, LENGTH, vgs) for quantity in QUANTITIES}
        points.append(Point(figures.kit, figures.device, name, vgs, read, {"gm_id": gm_id, "id_w": id_w}))
    return points


def table_path(tables, kit, device):
    return Path(tables) / kit / f"{device}_{CORNER}.npz"


def check(kit, tables=ROOT / "build" / "tables"):
    """Every tt table of a kit at both points, and the hand figures they were held against."""
    entry = kits.get(kit)
    loaded = {device: Table.load(table_path(tables, kit, device)) for device in entry.devices}
    figures = hand(kit, operating_points(kit))
    points = [point for device in entry.devices for point in compare(figures[device], loaded[device])]
    return points, list(figures.values())


def passed(points):
    return bool(points) and all(point.passed() for point in points)


# REPORT

def report(points, figures):
    lines = [
        "| Kit | Device | Point | VGS (V) | gm/ID table (S/A) | gm/ID hand (S/A) | Ratio | ID/W table (A/um) "
        "| ID/W hand (A/um) | Ratio | Result |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for point in points:
        lines.append(
            f"| {point.kit} | {point.device} | {point.name} | {point.vgs:.3f} | {point.table['gm_id']:.2f} "
            f"| {point.hand['gm_id']:.2f} | {point.ratio('gm_id'):.3f} | {point.table['id_w']:.3e} "
            f"| {point.hand['id_w']:.3e} | {point.ratio('id_w'):.3f} | {'pass' if point.passed() else 'FAIL'} |")
    lines += ["", "| Kit | Device | VT (V) | n | mu Cox (uA/V2) |", "|---|---|---|---|---|"]
    for device in figures:
        lines.append(f"| {device.kit} | {device.device} | {device.vt:.3f} | {device.n:.3f} "
                     f"| {device.mu_cox * 1e6:.1f} |")
    lines += ["", "| Point | Quantity | Band of table over hand |", "|---|---|---|"]
    lines += [f"| {name} | {quantity} | {low:g} to {high:g} |" for (name, quantity), (low, high) in BANDS.items()]
    return "\n".join(lines)
