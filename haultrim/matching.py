import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from haultrim import kits, spice

PAIRS = 200
SEED = 11
WORKERS = 3
RESIDUAL_BOUND = 0.30  # rms of (sigma - fit) / fit over the geometries
GEOMETRIES = ((1.0, 0.5), (1.0, 1.0), (2.0, 1.0), (2.0, 2.0), (4.0, 4.0))  # W, L in um

# BIAS STEPS
CURRENT_STEP = 1.1  # ratio of the second moderate-inversion current
VOLTAGE_STEP = 0.01  # V, second strong-inversion gate voltage
OPEN = 1e12  # ohm, the gate link while the current sources bias the devices
SHORT = 1e-3  # ohm, the gate link while the gate source biases them

PHASES = ("moderate", "moderate_step", "strong", "strong_step")


class MatchingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Geometry:
    w: float
    l: float

    @property
    def inverse_root_area(self):
        return 1 / math.sqrt(self.w * self.l)

    def label(self):
        return f"W={self.w:g} L={self.l:g}"


# DECK
def deck(kit, device, geometries, pairs, seed, corner):
    entry = kits.get(kit)
    transistor = entry.device(device)
    polarity, current_per_square, strong = transistor.polarity, transistor.current, transistor.vgs
    count = 2 * pairs * len(geometries)
    vdd = corner.vdd

    def gate(vgs):
        return vgs if polarity == "n" else vdd - vgs

    shapes = ", ".join(geometry.label() for geometry in geometries)
    lines = [f"* pair matching, {kit} {device} at {shapes}, {pairs} pairs each, seed {seed}"]
    lines += entry.models(corner.process, mismatch=True)
    lines += [f".option seed={seed}", f".temp {corner.temp:g}", f"vdd vdd 0 {vdd:g}", f"vg g 0 {gate(strong):g}"]

    # DIODE-CONNECTED DEVICES
    # Each device is fed by its own current source and linked to the gate source through a sense
    # source and a resistor, so both biases act on the same instances and their own mismatch draws.
    source = bulk = "0" if polarity == "n" else "vdd"
    currents = []
    for index, geometry in enumerate(geometries):
        current = current_per_square * geometry.w / geometry.l
        for k in range(2 * pairs * index, 2 * pairs * (index + 1)):
            feed = f"i{k} vdd d{k} {current:.6g}" if polarity == "n" else f"i{k} d{k} 0 {current:.6g}"
            lines += [feed, f"vs{k} g s{k} 0", f"r{k} s{k} d{k} {OPEN:g}",
                      f"xm{k} d{k} d{k} {source} {bulk} {transistor.model} {entry.size(geometry.w, geometry.l)}"]
            currents.append(current)

    # CONTROL
    def printed(phase, pattern):
        rows = ["op", f"echo begin {phase}"]
        for first in range(0, count, 50):
            rows.append("print " + " ".join(pattern.format(k) for k in range(first, min(first + 50, count))))
        return rows + [f"echo end {phase}"]

    lines += [".control"] + printed("moderate", "v(d{})")
    lines += [f"alter i{k} {current * CURRENT_STEP:.6g}" for k, current in enumerate(currents)]
    lines += printed("moderate_step", "v(d{})")
    lines += [f"alter i{k} 0" for k in range(count)] + [f"alter r{k} {SHORT:g}" for k in range(count)]
    lines += printed("strong", "i(vs{})")
    lines += [f"alter vg {gate(strong + VOLTAGE_STEP):g}"] + printed("strong_step", "i(vs{})")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# PARSING
def parse(output, count):
    """The four phases of a pair deck as arrays of count values each; any other line raises."""
    found = {}
    phase = None
    for line in output.splitlines():
        text = line.strip()
        if text.startswith(("begin ", "end ")):
            marker, name = text.split(maxsplit=1)
            if marker == "begin":
                if phase is not None or name in found:
                    raise MatchingError(f"phase {name} begins out of order")
                phase, found[name] = name, {}
            elif name != phase:
                raise MatchingError(f"phase {name} ends out of order")
            else:
                phase = None
            continue
        if phase is None or not text:
            continue
        match = spice.VALUE.match(text)
        if not match:
            raise MatchingError(f"unparsed ngspice line in phase {phase}: {text!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise MatchingError(f"unparsed value in phase {phase}: {text!r}") from None
        found[phase][match[1].lower()] = value

    if phase is not None:
        raise MatchingError(f"phase {phase} has no end in the ngspice output")
    arrays = {}
    for phase in PHASES:
        if phase not in found:
            raise MatchingError(f"phase {phase} is missing from the ngspice output")
        name = "v(d{})" if phase.startswith("moderate") else "i(vs{})"
        values = [found[phase].get(name.format(k)) for k in range(count)]
        have = sum(value is not None for value in values)
        if have < count:
            raise MatchingError(f"phase {phase} gave {have // 2} pairs, fewer than the {count // 2} asked")
        array = numpy.array(values, dtype=float)
        if not numpy.all(numpy.isfinite(array)):
            raise MatchingError(f"phase {phase} holds a value that is not finite")
        arrays[phase] = array
    return arrays


# PAIR STATISTICS
def pair_sigmas(arrays, polarity, vdd):
    """Sigma of the VGS difference (V), of the relative current difference and of the beta difference."""
    first, step = arrays["moderate"], arrays["moderate_step"]
    if polarity == "p":
        first, step = vdd - first, vdd - step
    strong, strong_step = numpy.abs(arrays["strong"]), numpy.abs(arrays["strong_step"])
    if numpy.any(strong <= 0) or numpy.any(step <= first):
        raise MatchingError("a device gave no current or a VGS that did not rise with its current")

    # Per pair, dVGS = dVT - dbeta/g_mod and dI/I = dbeta - g_strong dVT, solved for dbeta.
    g_moderate = math.log(CURRENT_STEP) / (step - first)
    g_strong = numpy.log(strong_step / strong) / VOLTAGE_STEP
    a, b = slice(0, None, 2), slice(1, None, 2)
    difference = first[a] - first[b]
    relative = (strong[a] - strong[b]) / ((strong[a] + strong[b]) / 2)
    g_m = (g_moderate[a] + g_moderate[b]) / 2
    g_s = (g_strong[a] + g_strong[b]) / 2
    beta = (relative + g_s * difference) / (1 - g_s / g_m)
    return {
        "sigma_dvgs_mv": 1e3 * float(numpy.std(difference, ddof=1)),
        "sigma_di_percent": 100 * float(numpy.std(relative, ddof=1)),
        "sigma_dbeta_percent": 100 * float(numpy.std(beta, ddof=1)),
        "gm_id_moderate": float(numpy.mean(g_moderate)),
        "gm_id_strong": float(numpy.mean(g_strong)),
    }


# PELGROM FIT
def fit(inverse_root_areas, sigmas, bound=RESIDUAL_BOUND, what="sigma"):
    """A of sigma = A / sqrt(W L) by least squares through the origin, and the rms relative residual."""
    x = numpy.asarray(inverse_root_areas, dtype=float)
    y = numpy.asarray(sigmas, dtype=float)
    if len(x) < 2 or len(x) != len(y):
        raise MatchingError(f"{what}: a fit needs at least two geometries with one sigma each")
    if not numpy.all(numpy.isfinite(y)):
        raise MatchingError(f"{what}: a sigma is not finite")
    if numpy.any(y <= 0):
        raise MatchingError(f"{what}: a sigma is not positive")
    # Weighted by 1/sigma^2 because every sigma from the same pair count has the same relative error.
    coefficient = float(numpy.sum(x / y) / numpy.sum((x / y) ** 2))
    predicted = coefficient * x
    residual = float(numpy.sqrt(numpy.mean(((y - predicted) / predicted) ** 2)))
    if residual > bound:
        raise MatchingError(f"{what}: the Pelgrom fit residual {residual:.3f} is above the bound {bound}")
    return coefficient, residual


# MONTE CARLO
def simulate(kit, device, geometries, pairs=PAIRS, seed=SEED, corner=None):
    """Per-geometry sigmas of one device from a single ngspice run."""
    corner = corner or kits.get(kit).nominal()
    polarity = kits.get(kit).device(device).polarity
    output = spice.run(kit, deck(kit, device, geometries, pairs, seed, corner))
    arrays = parse(output, 2 * pairs * len(geometries))
    rows = []
    for index, geometry in enumerate(geometries):
        part = slice(2 * pairs * index, 2 * pairs * (index + 1))
        sigmas = pair_sigmas({phase: values[part] for phase, values in arrays.items()}, polarity, corner.vdd)
        rows.append(dict(w=geometry.w, l=geometry.l, pairs=pairs, **sigmas))
    return rows


def characterise(kit, pairs=PAIRS, seed=SEED, geometries=GEOMETRIES, bound=RESIDUAL_BOUND, workers=WORKERS,
                 progress=print):
    if pairs < 2:
        raise MatchingError(f"{pairs} pairs give no sigma")
    entry = kits.get(kit)
    corner = entry.nominal()
    shapes = [Geometry(*shape) for shape in geometries]

    # One run a device and geometry, because SKY130 expands a few hundred instances far faster than thousands.
    jobs = [(device, shape) for device in entry.devices for shape in shapes]
    rows = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, kit, device, [shape], pairs, seed + number, corner)
                   for number, (device, shape) in enumerate(jobs)]
        for number, ((device, shape), future) in enumerate(zip(jobs, futures)):
            rows[device, shape] = dict(future.result()[0], seed=seed + number)
            progress(f"matching {kit} {device} {shape.label()}: {pairs} pairs, run {number + 1} of {len(jobs)}",
                     flush=True)

    devices = {}
    for device, transistor in entry.devices.items():
        table = [rows[device, shape] for shape in shapes]
        x = [shape.inverse_root_area for shape in shapes]
        a_vt, vt_residual = fit(x, [row["sigma_dvgs_mv"] for row in table], bound, f"{kit} {device} A_VT")
        a_beta, beta_residual = fit(x, [row["sigma_dbeta_percent"] for row in table], bound, f"{kit} {device} A_beta")
        devices[device] = {"a_vt_mv_um": a_vt, "a_vt_residual": vt_residual,
                           "a_beta_percent_um": a_beta, "a_beta_residual": beta_residual,
                           "current_per_square_a": transistor.current, "strong_vgs_v": transistor.vgs,
                           "geometries": table}
    return {"kit": kit, "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                                   "temp": corner.temp},
            "pairs": pairs, "seed": seed, "residual_bound": bound, "devices": devices}


def build(kit, out_folder, **options):
    kits.get(kit).path()
    path = Path(out_folder) / f"{kit}.json"
    path.unlink(missing_ok=True)
    table = characterise(kit, **options)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".json.part")
    partial.write_text(json.dumps(table, indent=2) + "\n")
    partial.replace(path)
    return path
