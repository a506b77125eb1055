import tomllib
from dataclasses import dataclass
from pathlib import Path

from haultrim import ROOT, kits


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    role: str
    kind: str        # n or p, or c for a capacitor (w and l its plate, um)
    w: float         # one finger, um
    l: float         # um
    nf: int
    units: int

    @property
    def total_width(self):
        return self.w * self.nf


def record_path(kit, cell):
    return ROOT / "sizing" / kit / f"{cell}.toml"


def load(kit, cell, path=None):
    kits.get(kit)
    path = Path(path) if path else record_path(kit, cell)
    if not path.is_file():
        raise RecordError(f"no sizing record for {cell} on {kit}: {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: not TOML: {error}") from None
    if data.get("kit") != kit:
        raise RecordError(f"{path}: record is for kit {data.get('kit')!r}, not {kit!r}")

    devices = {}
    for role, entry in data.get("device", {}).items():
        try:
            device = Device(role, entry["type"], float(entry["w"]), float(entry["l"]), int(entry.get("nf", 1)),
                            int(entry.get("units", 1)))
        except (KeyError, TypeError, ValueError) as error:
            raise RecordError(f"{path}: device {role}: {error!r}") from None
        if device.kind not in ("n", "p", "c") or device.w <= 0 or device.l <= 0 or device.nf < 1 or device.units < 1:
            raise RecordError(f"{path}: device {role} has an impossible size or type: {entry}")
        devices[role] = device
    return devices
