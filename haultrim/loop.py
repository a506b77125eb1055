import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from haultrim import ROOT, spice

R1 = 10e3  # bench transimpedance, Ohm
IREF = 20e-6
STEP_V = R1 * IREF / 8  # 25 mV of Vout a step
WORDS = range(16)
MAGNITUDE = 7  # steps, largest magnitude of b2..b0


class LoopError(ValueError):
    pass


@dataclass
class Search:
    words: list  # word after every falling edge from the release of start, the edge that asserts done last
    vout_mv: list  # Vout - target at the decision before each of those edges
    decisions: list  # cmp at the same decisions
    word: int
    clocks: int
    error_lsb: float


def ideal_transfer(iref=IREF):
    """Current sunk from iout by every word, in A. b3 = 1 sinks the magnitude and b3 = 0 sources it."""
    return {word: (1 if word & 8 else -1) * (word & 7) * iref / 8 for word in WORDS}


def parse_transfer(text, source="transfer"):
    """A divider transfer from lines of WORD CURRENT_UA, with WORD as b3..b0 and the current sunk from iout.

    Text after # is a comment. Every one of the 16 words must be given once.
    """
    transfer = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        where = f"{source} line {number}"
        if len(fields) != 2 or len(fields[0]) != 4 or set(fields[0]) - {"0", "1"}:
            raise LoopError(f"{where}: expected a 4-bit word and a current in uA, got {line.strip()!r}")
        word = int(fields[0], 2)
        try:
            current_ua = float(fields[1])
        except ValueError:
            raise LoopError(f"{where}: {fields[1]!r} is not a number") from None
        if not math.isfinite(current_ua):
            raise LoopError(f"{where}: the current is {current_ua}")
        if word in transfer:
            raise LoopError(f"{where}: word {fields[0]} is given twice")
        transfer[word] = current_ua * 1e-6
    missing = [f"{word:04b}" for word in WORDS if word not in transfer]
    if missing:
        raise LoopError(f"{source}: no current for {', '.join(missing)}")
    return transfer


def read_transfer(path):
    return parse_transfer(Path(path).read_text(), str(path))


def transfer_from_figures(figures, source="dac run"):
    """A divider transfer from the figures sunk_ua_WWWW that a dac bench run prints for each word."""
    lines = []
    for word in WORDS:
        name = f"sunk_ua_{word:04b}"
        if name not in figures:
            raise LoopError(f"{source}: no figure {name}")
        lines.append(f"{word:04b} {figures[name]!r}")
    return parse_transfer("\n".join(lines), source)


def read_run_transfers(folder):
    """The transfer of each corner's run without mismatch in a signoff spec/dac folder: {corner: transfer}."""
    transfers = {}
    for log in sorted(Path(folder).glob("*/run.log")):
        corner = log.parent.name
        if "_sample_" in corner:
            continue
        try:
            figures = spice.values(log.read_text())
        except (OSError, spice.SpiceError) as error:
            raise LoopError(f"{log}: {error}") from None
        transfers[corner] = transfer_from_figures(figures, str(log))
    if not transfers:
        raise LoopError(f"{folder}: no dac bench run without mismatch")
    return transfers


def search(offset_lsb, transfer=None, comparator_offset_mv=0.0):
    """The search clock by clock, with Vout offset_lsb steps above the target at word 0000.

    The comparator gives cmp = 1 when target - Vout lies above its trip point, comparator_offset_mv.
    """
    transfer = ideal_transfer() if transfer is None else transfer
    if sorted(transfer) != list(WORDS) or not all(math.isfinite(current) for current in transfer.values()):
        raise LoopError("a transfer needs a finite current for each of the 16 words")
    if not (math.isfinite(offset_lsb) and math.isfinite(comparator_offset_mv)):
        raise LoopError(f"offsets must be finite, got {offset_lsb} LSB and {comparator_offset_mv} mV")

    # Vout = VDD/2 - R1 I(into iout), so every ampere sunk by the divider raises Vout by R1 volts.
    def vout(word):
        return offset_lsb * STEP_V + R1 * (transfer[word] - transfer[0])

    trip = comparator_offset_mv * 1e-3
    word, loaded, done = 0, False, False
    words, vout_mv, decisions = [], [], []
    while not done:
        cmp = -vout(word) > trip
        vout_mv.append(vout(word) * 1e3)
        decisions.append(int(cmp))

        if not loaded:
            word, loaded = 8 * cmp, True
        elif cmp != bool(word & 8) or word & 7 == 7:
            done = True
        else:
            word += 1
        words.append(word)

    return Search(words, vout_mv, decisions, word, len(words), abs(vout(word)) / STEP_V)


# RESIDUAL OVER THE TRIM RANGE
TARGET_STEP = 0.01  # steps between the targets of a sweep
OVER_TOLERANCE_LSB = 1e-9


def sweep_targets(step=TARGET_STEP, magnitude=MAGNITUDE):
    """Targets from -magnitude to +magnitude steps, step apart, both ends included."""
    count = round(2 * magnitude / step)
    if count < 1 or not math.isclose(count * step, 2 * magnitude):
        raise LoopError(f"a step of {step} does not divide the range of plus and minus {magnitude} steps")
    return [-magnitude + index * step for index in range(count + 1)]


def residual(transfer, comparator_offset_mv, targets=None):
    """The model's search at every target of the trim range on one divider and trip point.

    Returns the largest error_lsb, the target where it lies (the first of equal ones) and the percentage of
    targets that end more than 1 LSB away. A target on an edge of ideal steps ends exactly 1 LSB away, which
    the sum of the currents may miss by a few units of the last place, so only an error beyond
    1 + OVER_TOLERANCE_LSB counts as over.
    """
    targets = sweep_targets() if targets is None else list(targets)
    if not targets:
        raise LoopError("no target to search")
    errors = [search(target, transfer, comparator_offset_mv).error_lsb for target in targets]
    worst = max(range(len(errors)), key=lambda index: errors[index])
    return {"residual_worst_lsb": errors[worst], "residual_worst_target_lsb": targets[worst],
            "residual_over_percent": 100.0 * sum(error > 1 + OVER_TOLERANCE_LSB for error in errors) / len(errors)}


def outside_range(offset_lsb):
    """True when no word of the ideal divider can bring Vout back to the target."""
    return abs(offset_lsb) > MAGNITUDE


def table(offset_lsb, result):
    lines = [f"offset_lsb = {offset_lsb:g}"]
    if outside_range(offset_lsb):
        lines.append(f"warning: the offset lies outside the trim range of plus and minus {MAGNITUDE} steps")
    lines.append("edge  vout_mv  cmp  word  done")
    for edge, (vout_mv, cmp, word) in enumerate(zip(result.vout_mv, result.decisions, result.words), 1):
        lines.append(f"{edge:4d}  {vout_mv:7.2f}  {cmp:3d}  {word:04b}  {int(edge == result.clocks):4d}")
    lines += [f"clocks = {result.clocks}", f"code = {result.word:04b}", f"error_lsb = {result.error_lsb:.4f}"]
    return "\n".join(lines)


# CO-SIMULATION
def disagreements(result, figures, edges=9, error_tolerance_lsb=None):
    """Where a loop bench run's printed figures differ from the model's search.

    figures holds word_1 to word_<edges>, clocks and code as the bench prints them. After done the
    bench's word must hold at the model's final word. With error_tolerance_lsb the bench's error_lsb must
    also lie within that of the model's.
    """
    found = []
    for name in [f"word_{edge}" for edge in range(1, edges + 1)] + ["clocks", "code"]:
        if name not in figures:
            found.append(f"{name} missing")
        elif not (math.isfinite(figures[name]) and figures[name] == int(figures[name])):
            found.append(f"{name} = {figures[name]} is not a whole number")
    if error_tolerance_lsb is not None:
        if "error_lsb" not in figures:
            found.append("error_lsb missing")
        elif not math.isfinite(figures["error_lsb"]):
            found.append(f"error_lsb = {figures['error_lsb']} is not a number")
        elif abs(figures["error_lsb"] - result.error_lsb) > error_tolerance_lsb:
            found.append(f"the bench ends {figures['error_lsb']:.4f} LSB from the target, the model "
                         f"{result.error_lsb:.4f} LSB")
    if found:
        return found
    for edge in range(1, edges + 1):
        expected = result.words[edge - 1] if edge <= result.clocks else result.word
        if int(figures[f"word_{edge}"]) != expected:
            found.append(f"after edge {edge} the bench has {int(figures[f'word_{edge}']):04b}, the model "
                         f"{expected:04b}")
    if int(figures["clocks"]) != result.clocks:
        found.append(f"the bench takes {int(figures['clocks'])} clocks, the model {result.clocks}")
    if int(figures["code"]) != result.word:
        found.append(f"the bench ends at {int(figures['code']):04b}, the model at {result.word:04b}")
    return found


# RUNS OF THE LOOP BENCH
# On a measured transfer the bench and the model differ by the bench's supply resistor and drivers, about
# 0.1 mV of Vout, and by the trip point's search step. 0.01 LSB is 0.25 mV.
ERROR_TOLERANCE_LSB = 0.01
TRIP_MARGIN_MV = 0.25
# A run of the ripple bench carries its ripple in the folder's name. The model has no supply, so it searches as
# without ripple, and the bench agrees with it only where the ripple moves no decision.
RUN_FOLDER = re.compile(r"(?P<corner>[a-z]\w*?)_offset_lsb_(?P<offset>-?\d+(\.\d+)?)(_ripple_mv_\d+(\.\d+)?)?")


def read_configuration(path, seen=()):
    """A signoff configuration with its included files, as a list of tables, the file itself first."""
    path = Path(path) if Path(path).is_absolute() else ROOT / path
    if path in seen:
        raise LoopError(f"{path}: included twice")
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LoopError(f"{path}: {error}") from None
    included = table.get("include", [])
    tables = [table]
    for name in [included] if isinstance(included, str) else included:
        tables += read_configuration(name, seen + (path,))
    return tables


def locked_runs(config, bench="loop"):
    """Every (corner, offset_lsb) at which the rows of a configuration hold a loop bench, by its name."""
    tables = read_configuration(config)
    corners = [corner["name"] for table in tables for corner in table.get("corner", [])]
    runs = set()
    for row in (row for table in tables for row in table.get("spec", [])):
        if not str(row.get("figure", "")).startswith(f"{bench}."):
            continue
        offsets = row.get("at", {}).get("offset_lsb")
        if offsets is None:
            raise LoopError(f"{config}: row {row.get('name')} sets no offset_lsb")
        for corner in row.get("corners", corners):
            runs |= {(corner, float(offset)) for offset in ([offsets] if not isinstance(offsets, list) else offsets)}
    if not runs:
        raise LoopError(f"{config}: no row holds the {bench} bench")
    return runs


def read_trips(path, row="sourced_offset"):
    """The comparator's trip point at each corner from a signoff spec/values.csv, in mV: {corner: trip}.

    Only a row's runs without mismatch count, one a corner.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LoopError(f"{path}: {error}") from None
    trips = {}
    for number, line in enumerate(lines, 1):
        fields = line.split(",")
        if fields[0] != row:
            continue
        if len(fields) != 5 or fields[3] != "mV":
            raise LoopError(f"{path} line {number}: expected {row},CORNER,VALUE,mV,VIEW, got {line!r}")
        corner = fields[1]
        if " " in corner or "_sample_" in corner:
            continue
        try:
            trip = float(fields[2])
        except ValueError:
            raise LoopError(f"{path} line {number}: {fields[2]!r} is not a number") from None
        if not math.isfinite(trip) or corner in trips:
            raise LoopError(f"{path} line {number}: {row} at {corner} is {fields[2]} or given twice")
        trips[corner] = trip
    if not trips:
        raise LoopError(f"{path}: no {row} figure")
    return trips


def compare_runs(folder, expected, transfers=None, trips=None):
    """The model against the loop bench runs of a signoff spec/loop folder: {(corner, offset): disagreements}.

    The folder must hold exactly the runs of expected, a set of (corner, offset_lsb). Without transfers the
    model searches on the ideal divider without comparator offset, and only words and clocks are compared.
    With transfers and trips, {corner: transfer} of measured dividers and {corner: trip point in mV}, the
    model searches on those of the run's corner, and the bench's error_lsb must lie within
    ERROR_TOLERANCE_LSB of the model's. A decision within TRIP_MARGIN_MV of the trip point may go either
    way, so the bench may agree with the search at the trip point or at either end of that margin.
    """
    if (transfers is None) != (trips is None):
        raise LoopError("a measured transfer needs a trip point, and a trip point a transfer")
    folder = Path(folder)
    found = {}
    for run in sorted(folder.glob("*_offset_lsb_*")):
        match = RUN_FOLDER.fullmatch(run.name)
        if not match:
            raise LoopError(f"{run}: not a loop run folder (CORNER_offset_lsb_VALUE, or with _ripple_mv_VALUE)")
        log = run / "run.log"
        try:
            figures = spice.values(log.read_text())
        except OSError as error:
            raise LoopError(f"{log}: {error}") from None
        except spice.SpiceError as error:
            raise LoopError(f"{log}: {error}") from None
        offset, corner = float(match["offset"]), match["corner"]
        if transfers is None:
            found[corner, offset] = disagreements(search(offset), figures)
            continue
        if corner not in transfers or corner not in trips:
            raise LoopError(f"{run}: no measured transfer or trip point at {corner}")
        found[corner, offset] = disagreements(search(offset, transfers[corner], trips[corner]), figures,
                                              error_tolerance_lsb=ERROR_TOLERANCE_LSB)
        for shift in (-TRIP_MARGIN_MV, TRIP_MARGIN_MV):
            result = search(offset, transfers[corner], trips[corner] + shift)
            if not disagreements(result, figures, error_tolerance_lsb=ERROR_TOLERANCE_LSB):
                found[corner, offset] = []
    if not found:
        raise LoopError(f"{folder}: no loop bench runs")
    missing = sorted(set(expected) - set(found))
    extra = sorted(set(found) - set(expected))
    if missing or extra:
        names = [f"{corner} offset_lsb {offset:g} missing" for corner, offset in missing]
        names += [f"{corner} offset_lsb {offset:g} not expected" for corner, offset in extra]
        raise LoopError(f"{folder}: " + ", ".join(names))
    return found
