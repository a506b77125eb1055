import bisect
import zipfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from haultrim.tableformat import QUANTITIES, TableError, check


# PCHIP AT ONE POINT
# The body sweep is read along VSB once a call, where building a PchipInterpolator costs far more than the
# reading (about 0.4 ms against 12 us, in some 170000 reads of one divider sizing). This gives the same value,
# with scipy's slopes and end conditions, in plain floats.
def _sign(value):
    return (value > 0) - (value < 0)


def _end_slope(h0, h1, m0, m1):
    slope = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
    if _sign(slope) != _sign(m0):
        return 0.0
    if _sign(m0) != _sign(m1) and abs(slope) > 3 * abs(m0):
        return 3 * m0
    return slope


def _slope(h, m, k):
    if len(h) == 1:
        return m[0]
    if k == 0:
        return _end_slope(h[0], h[1], m[0], m[1])
    if k == len(h):
        return _end_slope(h[-1], h[-2], m[-1], m[-2])
    if _sign(m[k]) != _sign(m[k - 1]) or m[k] == 0 or m[k - 1] == 0:
        return 0.0
    w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
    return (w1 + w2) / (w1 / m[k - 1] + w2 / m[k])


def pchip_at(x, y, point):
    """The PCHIP interpolant of (x, y) at one point inside x."""
    x, y = [float(value) for value in x], [float(value) for value in y]
    h = [x[i + 1] - x[i] for i in range(len(x) - 1)]
    m = [(y[i + 1] - y[i]) / h[i] for i in range(len(h))]
    k = min(max(bisect.bisect_left(x, point) - 1, 0), len(x) - 2)
    t = (point - x[k]) / h[k]
    return ((2 * t**3 - 3 * t**2 + 1) * y[k] + (t**3 - 2 * t**2 + t) * h[k] * _slope(h, m, k)
            + (-2 * t**3 + 3 * t**2) * y[k + 1] + (t**3 - t**2) * h[k] * _slope(h, m, k + 1))


@dataclass
class Table:
    kit: str
    device: str
    polarity: str
    corner: str
    vdd: float
    temp: float
    w: float
    vds: float
    lengths: np.ndarray
    vgs: np.ndarray
    data: dict
    vsb_body: np.ndarray | None = None  # V, rows of id_w_body
    id_w_body: np.ndarray | None = None  # A/um at (VSB, L, VGS)
    _splines: dict = field(default_factory=dict, repr=False, compare=False)
    _gm_id_splines: dict = field(default_factory=dict, repr=False, compare=False)
    _strong: dict = field(default_factory=dict, repr=False, compare=False)
    _body_splines: dict = field(default_factory=dict, repr=False, compare=False)

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            with np.load(path, allow_pickle=False) as stored:
                table = {key: stored[key] for key in stored.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path}: not a readable table ({error})") from None
        for key in ("kit", "device", "polarity", "corner", "vds"):
            if key not in table:
                raise TableError(f"{path}: table {key} is missing")
        check(table)
        return cls(
            kit=str(table["kit"]), device=str(table["device"]), polarity=str(table["polarity"]),
            corner=str(table["corner"]), vdd=float(table["vdd"]), temp=float(table["temp"]),
            w=float(table["w"]), vds=float(table["vds"]),
            lengths=np.asarray(table["lengths"], dtype=float), vgs=np.asarray(table["vgs"], dtype=float),
            data={key: np.asarray(table[key], dtype=float) for key in QUANTITIES},
            vsb_body=np.asarray(table["vsb_body"], dtype=float) if "id_w_body" in table else None,
            id_w_body=np.asarray(table["id_w_body"], dtype=float) if "id_w_body" in table else None,
        )

    def _quantity(self, name):
        if name not in self.data:
            raise TableError(f"{self.device}: no quantity {name!r}; the table holds {', '.join(QUANTITIES)}")
        return self.data[name]

    def _inside(self, what, value, axis):
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise TableError(f"{self.kit} {self.device} {self.corner}: {what} = {value:g} lies outside the table "
                             f"({axis[0]:g} to {axis[-1]:g})")

    def _neighbours(self, length):
        """The grid lengths either side of a length, and the weight of the upper one."""
        self._inside("L", length, self.lengths)
        upper = min(max(int(np.searchsorted(self.lengths, length)), 1), len(self.lengths) - 1)
        weight = (length - self.lengths[upper - 1]) / (self.lengths[upper] - self.lengths[upper - 1])
        if weight < 1e-9:
            return [(upper - 1, 1.0)]
        if weight > 1 - 1e-9:
            return [(upper, 1.0)]
        return [(upper - 1, 1 - weight), (upper, weight)]

    # INTERPOLANTS
    # A sizing reads the same rows many thousand times, so each interpolant is built once and kept.
    def spline(self, name, row):
        """The PCHIP of a quantity along VGS at the length of one row."""
        key = (name, row)
        if key not in self._splines:
            self._splines[key] = PchipInterpolator(self.vgs, self._quantity(name)[row])
        return self._splines[key]

    def _gm_id_spline(self, name, row):
        """The PCHIP of a quantity against gm/ID on the strong-inversion branch of one row."""
        key = (name, row)
        if key not in self._gm_id_splines:
            branch, _ = self.strong_branch(row)
            curve = self.data["gm_id"][row][branch][::-1]
            self._gm_id_splines[key] = (curve, PchipInterpolator(curve, self._quantity(name)[row][branch][::-1]))
        return self._gm_id_splines[key]

    def at_vgs(self, name, length, vgs):
        """A quantity at a length (um) and a VGS (VSG for PMOS)."""
        self._quantity(name)
        self._inside("VGS", vgs, self.vgs)
        return sum(share * float(self.spline(name, row)(vgs)) for row, share in self._neighbours(length))

    def at_body(self, length, vgs, vsb):
        """ID/W at a length, a VGS and a reverse source-bulk bias VSB, from the body sweep. The logarithm of the
        current is interpolated along VSB, where it changes as smoothly as the threshold does."""
        if self.id_w_body is None:
            raise TableError(f"{self.kit} {self.device} {self.corner}: the table has no body sweep; "
                             "make tables writes it")
        self._inside("VGS", vgs, self.vgs)
        self._inside("VSB", vsb, self.vsb_body)
        rows = np.zeros(self.vsb_body.size)
        for row, share in self._neighbours(length):
            if row not in self._body_splines:
                self._body_splines[row] = PchipInterpolator(self.vgs, np.log(self.id_w_body[:, row]), axis=1)
            rows += share * self._body_splines[row](vgs)
        return float(np.exp(pchip_at(self.vsb_body, rows, vsb)))

    def strong_branch(self, row):
        """Indices from the gm/ID peak upwards in VGS where gm/ID reaches a new low, and the gm/ID bands
        that a rise after a dip makes ambiguous."""
        if row in self._strong:
            return self._strong[row]
        gm_id = self.data["gm_id"][row]
        kept = [int(np.argmax(gm_id))]
        bands = []
        for index in range(kept[0] + 1, gm_id.size):
            low = gm_id[kept[-1]]
            if gm_id[index] < low:
                kept.append(index)
            elif bands and bands[-1][0] == low:
                bands[-1][1] = max(bands[-1][1], gm_id[index])
            else:
                bands.append([low, gm_id[index]])
        self._strong[row] = (np.array(kept), bands)
        return self._strong[row]

    def at_gm_id(self, name, length, gm_id):
        """A quantity at a length (um) and a gm/ID (S/A), read on the strong-inversion side of the peak."""
        self._quantity(name)
        total = 0.0
        for row, share in self._neighbours(length):
            _, bands = self.strong_branch(row)
            curve, spline = self._gm_id_spline(name, row)
            self._inside(f"gm/ID at L = {self.lengths[row]:g} um", gm_id, curve)
            for low, high in bands:
                if low <= gm_id <= high:
                    raise TableError(f"{self.kit} {self.device} {self.corner}: gm/ID = {gm_id:g} S/A is ambiguous at "
                                     f"L = {self.lengths[row]:g} um, where gm/ID rises again between {low:.2f} and "
                                     f"{high:.2f} S/A")
            total += share * float(spline(gm_id))
        return total
