import zipfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from haultrim.characterise import QUANTITIES, TableError, check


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
            raise TableError(f"{self.kit} {self.device} {self.corner}: {what} = {value:g} lies outside the table ({axis[0]:g} to {axis[-1]:g})")

    def _neighbours(self, length):
        """The grid lengths either side of a length, and the weight of the upper one."""
        self._inside("L", length, self.lengths)
        upper = int(np.clip(np.searchsorted(self.lengths, length), 1, len(self.lengths) - 1))
        weight = (length - self.lengths[upper - 1]) / (self.lengths[upper] - self.lengths[upper - 1])
        if weight < 1e-9:
            return [(upper - 1, 1.0)]
        if weight > 1 - 1e-9:
            return [(upper, 1.0)]
        return [(upper - 1, 1 - weight), (upper, weight)]

    def at_vgs(self, name, length, vgs):
        """A quantity at a length (um) and a VGS (VSG for PMOS)."""
        values = self._quantity(name)
        self._inside("VGS", vgs, self.vgs)
        return sum(share * float(PchipInterpolator(self.vgs, values[row])(vgs)) for row, share in self._neighbours(length))

    def at_body(self, length, vgs, vsb):
        """ID/W at a length, a VGS and a reverse source-bulk bias VSB, from the body sweep. The logarithm of the
        current is interpolated along VSB, where it changes as smoothly as the threshold does."""
        if self.id_w_body is None:
            raise TableError(f"{self.kit} {self.device} {self.corner}: the table has no body sweep; make tables writes it")
        self._inside("VGS", vgs, self.vgs)
        self._inside("VSB", vsb, self.vsb_body)
        rows = []
        for bias in range(self.vsb_body.size):
            total = 0.0
            for row, share in self._neighbours(length):
                if (bias, row) not in self._body_splines:
                    self._body_splines[bias, row] = PchipInterpolator(self.vgs, np.log(self.id_w_body[bias, row]))
                total += share * float(self._body_splines[bias, row](vgs))
            rows.append(total)
        return float(np.exp(PchipInterpolator(self.vsb_body, rows)(vsb)))

    def strong_branch(self, row):
        """Indices from the gm/ID peak upwards in VGS where gm/ID reaches a new low, and the gm/ID bands
        that a rise after a dip makes ambiguous."""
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
        return np.array(kept), bands

    def at_gm_id(self, name, length, gm_id):
        """A quantity at a length (um) and a gm/ID (S/A), read on the strong-inversion side of the peak."""
        values = self._quantity(name)
        total = 0.0
        for row, share in self._neighbours(length):
            branch, bands = self.strong_branch(row)
            curve = self.data["gm_id"][row][branch][::-1]
            self._inside(f"gm/ID at L = {self.lengths[row]:g} um", gm_id, curve)
            for low, high in bands:
                if low <= gm_id <= high:
                    raise TableError(f"{self.kit} {self.device} {self.corner}: gm/ID = {gm_id:g} S/A is ambiguous at L = {self.lengths[row]:g} um, where gm/ID rises again between {low:.2f} and {high:.2f} S/A")
            total += share * float(PchipInterpolator(curve, values[row][branch][::-1])(gm_id))
        return total
