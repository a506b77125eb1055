import pytest
from benchrun import run_at_tt

from haultrim import ROOT, spice

CONFIG = "tests/cases/offset_bench.toml"
SCHEMATIC = ROOT / "build" / "netlists" / "sky130" / "ht_comparator.spice"
RESOLUTION_MV = 0.02  # the bench's search step
FIGURES = {"offset_mv", "delay_ns", "psrr_db", "ripple_error_mv", "long_probes", "window_edges"}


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


def offset_run(folder, schematic, window_ns=None):
    """Run the offset bench at tt without mismatch through signoff sim; returns (exit code, log text)."""
    options = ["-D", f"schematic={schematic}"] + (["--at", f"window_ns={window_ns}"] if window_ns else [])
    return run_at_tt(folder / f"run_{window_ns or 'default'}", CONFIG, "offset", options, timeout=600)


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
    # near the trip point are still undecided when the short window ends.
    folder = tmp_path_factory.mktemp("slow")
    schematic = copy_of_comparator(folder, "slow", with_load("600f", "640f"))
    return offset_run(folder, schematic), offset_run(folder, schematic, window_ns=24)


def test_slow_comparator_trips_as_in_a_long_window(slow_runs):
    # signoff sim exits 1 here because the skewed copy misses the offset rows, so only the figures count.
    (_, log), (_, long_log) = slow_runs
    short, long = figures(log), figures(long_log)
    assert long["long_probes"] == 0
    assert short["long_probes"] > 0
    assert abs(short["offset_mv"]) > 10 * RESOLUTION_MV
    assert short["offset_mv"] == pytest.approx(long["offset_mv"], abs=2 * RESOLUTION_MV)
    assert short["psrr_db"] == pytest.approx(long["psrr_db"], abs=1.0)


def test_slow_comparator_delay_is_measured(slow_runs):
    (_, log), (_, long_log) = slow_runs
    short, long = figures(log), figures(long_log)
    assert 8 < short["delay_ns"] < 15
    assert short["delay_ns"] == pytest.approx(long["delay_ns"], rel=0.05)
    assert short["window_edges"] == 0


# A LATCH THAT NEVER DECIDES

def test_latch_without_tail_fails_the_run(tmp_path):
    code, log = offset_run(tmp_path, copy_of_comparator(tmp_path, "dead", without_latch_tail))
    assert code != 0
    assert "Error:" in log
    assert "offset_mv" not in figures(log)
    assert "psrr_db" not in figures(log)
