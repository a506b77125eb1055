import json
import shutil
import subprocess

import pytest
from benchrun import run_at_tt

from haultrim import ROOT, spice

CONFIG = "tests/cases/offset_bench.toml"
SCHEMATIC = ROOT / "build" / "netlists" / "sky130" / "ht_comparator.spice"
RESOLUTION_MV = 0.02  # the bench's search step
FAULT = ROOT / "tests" / "faults" / "probe_runs_to_stop_time.patch"
FIGURES = {"offset_mv", "delay_ns", "psrr_db", "ripple_error_mv", "ripple_late_mv", "long_probes", "window_edges"}


def copy_of_comparator(folder, name, edit):
    """A changed copy of the built schematic. Missing, it fails the test rather than skipping it."""
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing: run make first")
    text = edit(SCHEMATIC.read_text())
    path = folder / f"{name}.spice"
    path.write_text(text)
    return path


def with_load(fn, fp):
    def edit(text):
        assert text.count(".ends") == 1
        return text.replace(".ends", f"cslown fn vss {fn}\ncslowp fp vss {fp}\n.ends")
    return edit


def without_latch_tail(text):
    # The latch tail's gate goes to vdd, so the latch gets no current and never regenerates.
    line = next(line for line in text.splitlines() if line.startswith("xmtl "))
    parts = line.split()
    assert parts[1:5] == ["ltail", "clkb", "vdd", "vdd"]
    return text.replace(line, " ".join([parts[0], "ltail", "vdd", "vdd", "vdd", *parts[5:]]))


def offset_run(folder, schematic, name="default", deck=None, at=()):
    """Run the offset bench at tt without mismatch through signoff sim; returns (exit code, log text)."""
    options = ["-D", f"schematic={schematic}"]
    if deck:
        options += ["-D", f"deck={deck}"]
    for setting in at:
        options += ["--at", setting]
    return run_at_tt(folder / f"run_{name}", CONFIG, "offset", options, timeout=600)


def without_decision_stops(folder):
    """A copy of the benches whose probes run through the whole long window instead of stopping at the decision."""
    copy = folder / "benches"
    shutil.copytree(ROOT / "benches", copy)
    probe = copy / "probe.inc"
    lines = probe.read_text().splitlines(keepends=True)
    stops = [line for line in lines if line.strip().startswith("stop when v(decision)")]
    assert len(stops) == 2
    probe.write_text("".join(line for line in lines if line not in stops))
    return copy / "offset.sp"


def figures(log):
    """The bench's own figures from a run log; meas lines and the rest are left alone."""
    found = {}
    for line in log.splitlines():
        match = spice.VALUE.match(line)
        if match and match[1] in FIGURES:
            found[match[1]] = float(match[2])
    return found


# SLOW COMPARATOR

@pytest.fixture(scope="module")
def slow_runs(tmp_path_factory):
    # 600 and 640 fF on fn and fp give a delay near 11 ns at tt and a few mV of offset, so most probes
    # near the trip point decide after the short window.
    folder = tmp_path_factory.mktemp("slow")
    schematic = copy_of_comparator(folder, "slow", with_load("600f", "640f"))
    # Both runs take a 24 ns probe window, which the slow copy's probes need, so that the whole windows
    # cost half as much.
    stopped = offset_run(folder, schematic, at=["probe_window_ns=24"])
    whole = offset_run(folder, schematic, "whole", deck=without_decision_stops(folder), at=["probe_window_ns=24"])
    return stopped, whole


def test_slow_comparator_trips_as_with_whole_windows(slow_runs):
    # signoff sim exits 1 here because the skewed copy misses the offset rows, so only the figures count.
    (_, log), (_, whole_log) = slow_runs
    stopped, whole = figures(log), figures(whole_log)
    assert stopped["long_probes"] > 0
    assert abs(stopped["offset_mv"]) > 10 * RESOLUTION_MV
    assert stopped["offset_mv"] == pytest.approx(whole["offset_mv"], abs=2 * RESOLUTION_MV)
    assert stopped["psrr_db"] == pytest.approx(whole["psrr_db"], abs=1.0)
    assert stopped["ripple_error_mv"] == pytest.approx(whole["ripple_error_mv"], abs=2 * RESOLUTION_MV)


def test_slow_comparator_delay_is_measured(slow_runs):
    (_, log), (_, whole_log) = slow_runs
    stopped, whole = figures(log), figures(whole_log)
    assert 8 < stopped["delay_ns"] < 15
    assert stopped["delay_ns"] == pytest.approx(whole["delay_ns"], rel=0.05)
    assert stopped["window_edges"] == 0


# A LATCH THAT NEVER DECIDES

def test_latch_without_tail_fails_the_run(tmp_path):
    # Every probe of this copy runs to the end of its window, so the window is halved to save time.
    code, log = offset_run(tmp_path, copy_of_comparator(tmp_path, "dead", without_latch_tail),
                           at=["probe_window_ns=24"])
    assert code != 0
    assert "Error:" in log
    assert "offset_mv" not in figures(log)
    assert "psrr_db" not in figures(log)


# With a 20 ps maximum step a probe window of 23.91 ns puts the stop time of an undecided probe on ngspice's
# step grid of a quiet circuit. Run to that stop time, the last step is a few ULP long and the run fails with
# 'Timestep too small'. The grid moves with the step, and at the bench's 40 ps that stop time ends cleanly.
ON_THE_GRID = ["probe_window_ns=23.91", "probe_step_ps=20"]


def test_undecided_probes_end_their_window_cleanly(tmp_path):
    dead = copy_of_comparator(tmp_path, "dead", without_latch_tail)
    code, log = offset_run(tmp_path, dead, "grid", at=ON_THE_GRID)
    assert code != 0
    assert "Timestep too small" not in log
    assert "searches ended on an undecided probe" in log


def test_probes_run_to_their_stop_time_fail_on_the_grid(tmp_path):
    benches = tmp_path / "copy" / "benches"
    shutil.copytree(ROOT / "benches", benches)
    applied = subprocess.run(["git", "apply", str(FAULT)], cwd=benches.parent, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    assert "stop when time" not in (benches / "probe.inc").read_text()
    dead = copy_of_comparator(tmp_path, "dead", without_latch_tail)
    code, log = offset_run(tmp_path, dead, "grid", deck=benches / "offset.sp", at=ON_THE_GRID)
    assert code != 0
    assert "Timestep too small" in log


# THE SEARCHES BEFORE AND AFTER THE CI LEVERS
# Figures of the bench at commit 8589e43, before its probes stopped at the decision and its later rising
# steps started from the step before, on the sign-off draw (tests/cases/README.md).

BEFORE = json.loads((ROOT / "tests" / "cases" / "offset_before_levers.json").read_text())
SS_VDD = 1.62


def supply_shift_mv(psrr_db):
    return 0.05 * SS_VDD / 10 ** (psrr_db / 20) * 1e3


@pytest.fixture(scope="module")
def sign_off_draw(tmp_path_factory):
    out = tmp_path_factory.mktemp("draw")
    command = ["signoff", "sim", "signoff/trim_sky130.toml", "offset", "--schematic", "--corner", "ss",
               "--samples", "2", "-j", "2", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    runs = {log.parent.name: figures(log.read_text()) for log in (out / "spec" / "offset").glob("*/run.log")}
    if sorted(runs) != sorted(BEFORE):
        pytest.fail(f"expected runs {sorted(BEFORE)}, found {sorted(runs)}:\n{done.stdout}{done.stderr}")
    return runs


@pytest.mark.parametrize("run", sorted(BEFORE))
def test_levers_keep_every_figure_within_a_search_step(sign_off_draw, run):
    before, after = BEFORE[run], sign_off_draw[run]
    for name in ("offset_mv", "ripple_error_mv", "ripple_late_mv"):
        assert after[name] == pytest.approx(before[name], abs=RESOLUTION_MV), name
    assert supply_shift_mv(after["psrr_db"]) == pytest.approx(supply_shift_mv(before["psrr_db"]), abs=RESOLUTION_MV)
    assert after["delay_ns"] == pytest.approx(before["delay_ns"], rel=0.01)
