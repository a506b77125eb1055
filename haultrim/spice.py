import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from haultrim import kits

TIMEOUT = 1800
VALUE = re.compile(r"^\s*([\w.()\[\]@#:-]+)\s*=\s*(\S+)\s*$")  # a name = number line of print or echo
ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small"
                   r"|no such command|unable to open")


class SpiceError(RuntimeError):
    pass


def run(kit, deck, folder=None, timeout=TIMEOUT):
    """Run a deck in batch with one thread. Returns the output; any error line, a crash or a time-out raises."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    kit = kits.get(kit)
    kit.path()  # fails early without the PDK
    with tempfile.TemporaryDirectory() as scratch:
        place = Path(folder or scratch)
        place.mkdir(parents=True, exist_ok=True)
        (place / ".spiceinit").write_text("\n".join(["set num_threads=1", *kit.spiceinit()]) + "\n")
        (place / "deck.sp").write_text(deck)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(place), PDK=kit.pdk)
        try:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, capture_output=True, text=True,
                                  timeout=timeout, env=environment)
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
