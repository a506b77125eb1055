import csv
import json
import math
import re
from dataclasses import dataclass, replace
from functools import cached_property
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from haultrim import ROOT, kits, record
from haultrim.lookup import Table
from haultrim.tableformat import TableError, thermal_voltage


class SizeError(RuntimeError):
    pass


class BudgetError(SizeError):
    """No candidate meets the budget. binding names the constraint that none of them met."""

    def __init__(self, message, binding):
        super().__init__(message)
        self.binding = binding


class PredictionError(ValueError):
    pass


# RECORDS
def record_text(kit, devices, roles, header, notes):
    """A sizing record: the header's comment lines, the kit, then every role in order with its note."""
    lines = [*header, f'kit = "{kit}"']
    for role in roles:
        device = devices[role]
        title = f"[device.{role}]"
        if role in notes:
            title = f"{title:<22}# {notes[role]}"
        lines += ["", title, f'type = "{device.kind}"', f"w = {device.w:g}", f"l = {device.l:g}", f"nf = {device.nf}"]
        if device.units > 1:
            lines.append(f"units = {device.units}")
    return "\n".join(lines) + "\n"


def write_record(path, kit, cell, devices, roles, text):
    """Write a record and read it back, which must give the same devices."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    if record.load(kit, cell, path) != {role: replace(devices[role], role=role) for role in roles}:
        raise SizeError(f"{path} does not read back as written")
    return path


# REPORTS
def write_report(path, summary, markdown):
    """The report as JSON at path, with its markdown beside it. Returns both paths."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary, indent=2) + "\n")
    written = [path, path.with_suffix(".md")]
    written[1].write_text(markdown(summary))
    return written


def default_folder(kit):
    return ROOT / "build" / "size" / kit


# DEVICE CURVES
class Curves:
    """One device at one corner, read along VGS (VSG for PMOS) through its table.

    PMOS reads are refused on the weak side of the gm/ID peak and inside a band where gm/ID rises again, because
    the SKY130 pfet's current there is not defined by gm/ID (doc/characterisation.md).
    """

    def __init__(self, table):
        self.table = table
        self.polarity = table.polarity
        self.vdd = table.vdd
        self.temp = table.temp

    def _check_pmos(self, row, vgs):
        branch, bands = self.table.strong_branch(row)
        peak = self.table.vgs[branch[0]]
        length = self.table.lengths[row]
        where = f"{self.table.kit} {self.table.device} {self.table.corner} at L = {length:g} um, VSG = {vgs:.3f} V"
        if vgs < peak:
            raise TableError(f"{where}: below the gm/ID peak (VSG = {peak:.2f} V), where PMOS quantities are not read")
        gm_id = float(self.table.spline("gm_id", row)(vgs))
        for low, high in bands:
            if low <= gm_id <= high:
                raise TableError(f"{where}: gm/ID = {gm_id:.2f} S/A lies in a band where gm/ID rises again "
                                 f"({low:.2f} to {high:.2f} S/A)")

    def at(self, name, length, vgs, check=True):
        """A quantity at a length (um) and a VGS. check=False reads a PMOS anywhere, for the capacitance of an off
        device."""
        if self.polarity == "p" and check:
            self.table._inside("VGS", vgs, self.table.vgs)
            for row, _ in self.table._neighbours(length):
                self._check_pmos(row, vgs)
        return self.table.at_vgs(name, length, vgs)

    def current(self, width, length, vgs):
        return self.at("id_w", length, vgs) * width

    def peak_gm_id(self, length):
        """The highest gm/ID along VGS, 1/(n UT) in weak inversion."""
        return sum(float(share) * float(np.max(self.table.data["gm_id"][row][1:]))
                   for row, share in self.table._neighbours(length))

    def slope_factor(self, length):
        return 1.0 / (thermal_voltage(self.temp) * self.peak_gm_id(length))

    def vgs_for_current(self, width, length, current, low=None, high=None):
        """The VGS at which a device of this size carries a current, from the table's monotonic ID."""
        low = self.table.vgs[1] if low is None else low
        high = self.vdd if high is None else high
        floor = self.at("id_w", length, low, check=False) * width
        ceiling = self.at("id_w", length, high, check=False) * width
        if not floor < current < ceiling:
            raise SizeError(f"{self.table.device} {self.table.corner}: {current * 1e6:.3g} uA lies outside "
                            f"{floor * 1e6:.3g} to {ceiling * 1e6:.3g} uA for W = {width:g} um, L = {length:g} um")
        return brentq(lambda vgs: self.at("id_w", length, vgs, check=False) * width - current, low, high, xtol=1e-6)


# TECHNOLOGY
@dataclass
class Mismatch:
    a_vt: float    # V um, difference of a pair
    a_beta: float  # 1 um, difference of a pair
    shortest: float  # um, the shortest length of the fit

    def sigma_vt(self, area):
        return self.a_vt / math.sqrt(area)

    def sigma_beta(self, area):
        return self.a_beta / math.sqrt(area)


class Technology:
    """The gm/ID tables and matching coefficients of one kit."""

    def __init__(self, kit, tables=None, matching=None):
        self.kit = kits.get(kit)
        self.tables_folder = Path(tables) if tables else ROOT / "build" / "tables"
        self.matching_path = Path(matching) if matching else ROOT / "build" / "matching" / f"{kit}.json"
        self._curves = {}

    @property
    def name(self):
        return self.kit.name

    def device_name(self, polarity):
        for name, device in self.kit.devices.items():
            if device.polarity == polarity:
                return name
        raise SizeError(f"kit {self.name} has no {polarity}-type device")

    def curves(self, polarity, corner):
        key = (polarity, corner)
        if key not in self._curves:
            path = self.tables_folder / self.name / f"{self.device_name(polarity)}_{corner}.npz"
            if not path.is_file():
                raise SizeError(f"{path} is missing; make tables writes it")
            table = Table.load(path)
            if table.kit != self.name or table.corner != corner:
                raise SizeError(f"{path} holds {table.kit} {table.corner}, not {self.name} {corner}")
            self._curves[key] = Curves(table)
        return self._curves[key]

    @cached_property
    def mismatch(self):
        path = self.matching_path
        if not path.is_file():
            raise SizeError(f"{path} is missing; make matching writes it")
        try:
            data = json.loads(path.read_text())
            found = {}
            for polarity in ("n", "p"):
                entry = data["devices"][self.device_name(polarity)]
                shortest = min(float(geometry["l"]) for geometry in entry["geometries"])
                found[polarity] = Mismatch(float(entry["a_vt_mv_um"]) * 1e-3, float(entry["a_beta_percent_um"]) * 1e-2,
                                           shortest)
        except (ValueError, KeyError, TypeError) as error:
            raise SizeError(f"{path}: unreadable matching coefficients ({error!r})") from None
        if data.get("kit") != self.name:
            raise SizeError(f"{path} holds the matching of kit {data.get('kit')!r}, not {self.name!r}")
        for polarity, entry in found.items():
            if not (entry.a_vt > 0 and entry.a_beta > 0):
                raise SizeError(f"{path}: matching coefficients of the {polarity}-type device must be positive")
        return found


# PREDICTION AGAINST SIMULATION
def _positive(value, what):
    if value is None:
        raise PredictionError(f"{what} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PredictionError(f"{what} is not a number ({value!r})")
    if not math.isfinite(value) or value <= 0:
        raise PredictionError(f"{what} must be a finite positive number, not {value!r}")
    return float(value)


def within_factor(predicted, measured, factor=2.0):
    """True when the two figures lie within a factor of each other, in either order."""
    predicted = _positive(predicted, "prediction")
    measured = _positive(measured, "measurement")
    factor = _positive(factor, "factor")
    if factor < 1:
        raise PredictionError(f"factor must be at least 1, not {factor}")
    return 1 / factor <= predicted / measured <= factor


def load_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise PredictionError(f"{path}: not a readable report ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("corners"), dict) or not report["corners"]:
        raise PredictionError(f"{path}: no per-corner predictions")
    return report


def simulated(values_csv, netlist="schematic"):
    """offset sigma and worst delay per corner from a signoff values.csv, every row from the given netlist."""
    path = Path(values_csv)
    try:
        with path.open(newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PredictionError(f"{path}: {error}") from None
    found = {}
    for row in rows:
        try:
            name, where, value = row["row"], row["where"], float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise PredictionError(f"{path}: unreadable row {row}") from None
        if name not in ("offset_sigma", "delay"):
            continue
        corner = re.fullmatch(r"(\w+)(, .*| sample \d+)?", where or "")
        if not corner:
            raise PredictionError(f"{path}: no corner in row {row}")
        if row.get("netlist") != netlist:
            raise PredictionError(f"{path}: {name} at {where} is from the {row.get('netlist')!r} netlist, "
                                  f"and this prediction is held against the {netlist!r} netlist")
        entry = found.setdefault(corner[1], {})
        if name == "offset_sigma":
            entry["offset_sigma_mv"] = value
        elif name == "delay":
            entry["delay_ns"] = max(value, entry.get("delay_ns", value))
    if not found:
        raise PredictionError(f"{path}: no offset_sigma or delay rows")
    return found


def compare(report, measured, factor=2.0, figures=("offset_sigma_mv", "delay_ns")):
    """Rows of (corner, figure, predicted, measured, ratio, within) for every corner the simulation holds."""
    rows = []
    for corner, entry in sorted(measured.items()):
        if corner not in report["corners"]:
            raise PredictionError(f"the report has no prediction at corner {corner}")
        for figure in figures:
            if figure not in entry:
                raise PredictionError(f"the simulation has no {figure} at corner {corner}")
            predicted = report["corners"][corner].get(figure)
            where = f"{figure} at {corner}"
            inside = within_factor(_positive(predicted, f"predicted {where}"),
                                   _positive(entry[figure], f"simulated {where}"), factor)
            rows.append((corner, figure, float(predicted), float(entry[figure]),
                         float(predicted) / float(entry[figure]), inside))
    missing = sorted(set(report["corners"]) - set(measured))
    if missing:
        raise PredictionError(f"the simulation has no figures at {', '.join(missing)}, where the report predicts")
    return rows
