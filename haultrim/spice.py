import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from haultrim import ROOT

KITS = {"sky130": "sky130A", "sg13g2": "ihp-sg13g2"}
DEVICES = {
    "sky130": {"nfet_01v8": ("n", "sky130_fd_pr__nfet_01v8"), "pfet_01v8": ("p", "sky130_fd_pr__pfet_01v8")},
    "sg13g2": {"sg13_lv_nmos": ("n", "sg13_lv_nmos"), "sg13_lv_pmos": ("p", "sg13_lv_pmos")},
}
MINIMUM_LENGTH = {"sky130": 0.15, "sg13g2": 0.13}
TIMEOUT = 1800
VALUE = re.compile(r"^\s*([\w.()\[\]@#:-]+)\s*=\s*(\S+)\s*$")  # a name = number line of print or echo
ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|unable to open")


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    return Path(root)


def check_kit(kit):
    if kit not in KITS:
        raise SpiceError(f"unknown kit {kit!r}; haultrim knows {', '.join(KITS)}")
    folder = pdk_root() / KITS[kit]
    if not folder.is_dir():
        raise SpiceError(f"{folder} does not exist: PDK_ROOT holds no {KITS[kit]}")
    return folder


def corners(kit):
    """The corners of the locked specification of the kit."""
    check_kit(kit)
    path = ROOT / "signoff" / f"trim_{kit}.limits.toml"
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: {error}") from None
    return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])) for entry in table["corner"]]


def models(kit, process, mismatch=False):
    """The lines that load the kit's transistor models for a process corner."""
    folder = check_kit(kit)
    if kit == "sky130":
        section = process + ("_mm" if mismatch else "")
        lines = [f".lib {folder}/libs.tech/combined/sky130.lib.spice {section}"]
        return lines + [".param mc_mm_switch=1"] * mismatch
    section = f"mos_{process}" + ("_mismatch" if mismatch else "")
    return [f".lib {folder}/libs.tech/ngspice/models/cornerMOSlv.lib {section}"]


def run(kit, deck, folder=None, timeout=TIMEOUT):
    """Run a deck in batch with one thread. Returns the output; any error line, a crash or a time-out raises."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    check_kit(kit)
    with tempfile.TemporaryDirectory() as scratch:
        place = Path(folder or scratch)
        place.mkdir(parents=True, exist_ok=True)
        lines = ["set num_threads=1", "set ngbehavior=hsa" if kit == "sky130" else "set ngbehavior=hs"]
        if kit == "sg13g2":
            osdi = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi"
            lines += [f"osdi '{path}'" for path in sorted(osdi.glob("*.osdi"))]
        (place / ".spiceinit").write_text("\n".join(lines) + "\n")
        (place / "deck.sp").write_text(deck)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(place), PDK=KITS[kit])
        try:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, capture_output=True, text=True, timeout=timeout, env=environment)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"ngspice timed out after {timeout} s") from None
    output = done.stdout + done.stderr
    found = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if done.returncode or found:
        raise SpiceError(f"ngspice failed (exit {done.returncode}): {'; '.join(found[:3]) or output[-500:]}")
    return done.stdout


def values(output):
    """name = number lines of ngspice's print and echo."""
    found = {}
    for match in filter(None, map(VALUE.match, output.splitlines())):
        try:
            value = float(match[2])
        except ValueError:
            raise SpiceError(f"unparsed value in line {match[0].strip()!r}") from None
        if value != value:
            raise SpiceError(f"ngspice printed nan: {match[0].strip()!r}")
        found[match[1].lower()] = value
    return found
