import shutil
import subprocess

import pytest

from haultrim import ROOT


def run_at_tt(out, config, bench, options, timeout):
    """One run of a bench at tt without mismatch through signoff sim; returns (exit code, log text)."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    command = ["signoff", "sim", config, bench, "--corner", "tt", "--samples", "0", "-j", "1",
               "--out", str(out), *options]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    logs = list((out / "spec" / bench).glob("tt*/run.log"))
    if len(logs) != 1:
        pytest.fail(f"expected one run log under {out}, found {len(logs)}:\n{done.stdout}{done.stderr}")
    return done.returncode, logs[0].read_text()
