import shutil
import subprocess

import pytest

from haultrim import ROOT, loop, spice

CONFIG = "tests/cases/loop_stops_sg13g2.toml"
UNKEPT = ROOT / "tests" / "faults" / "comparator_without_keepers.patch"
UNSHUNTED = ROOT / "tests" / "faults" / "loop_without_shunt.patch"
LONG_STEP = ROOT / "tests" / "faults" / "loop_two_ns_step.patch"
TERA_SHUNT = ROOT / "tests" / "faults" / "loop_tera_shunt.patch"
BRIDGE_BAND = ROOT / "tests" / "faults" / "loop_bridge_band.patch"
DEFAULT_ABSTOL = ROOT / "tests" / "faults" / "loop_default_abstol.patch"
FIGURES = ("clocks", "error_lsb", "code", "idd_ua")

# Runs of the SG13G2 schematic that stopped with 'Timestep too small', and where: the first four under the
# trapezoidal rule, the next three under Gear's method once the divider's wells moved to its filtered rail, the
# next with the shunt added but before the comparator's keepers held sr1 and sr2, the next with the keepers but
# without the shunt, the next with both while the transient's step could still grow to 2 ns, the next with the
# shunt at 1 TOhm once the divider took its bias from Iref, the next with the counter's bridge switching
# through a band from 0.3 to 0.7 VDD on an intermediate sizing of the divider by haultrim size dac, and the last
# with ngspice's absolute current tolerance of 1 pA once haultrim size dac sized the bus amplifier.
STOPPED = {
    ("tt", 3.05): 6.00036e-6,
    ("tt_bcs", 3.3): 8.50124e-6,
    ("sf", 0.6): 10.0004e-6,
    ("sf", 6.2): 4.50049e-6,
    ("tt", -0.05): 5.01354e-7,
    ("ss", 6.05): 4.00039e-6,
    ("ff", 6.05): 4.50046e-6,
    ("tt", -6.7): 9.0003e-6,
    ("ff", -2.4): 8.00026e-6,
    ("ss", -2.4): 2.50045e-6,
    ("ff", 0.05): 1.00003e-5,
    ("ff", -6.7): 7.50032e-6,
    ("ss", -6.7): 5.00041e-6,
}


def start_runs(out, corner, targets, deck=None, netlists=None, jobs=1):
    """Start the loop bench runs of the case configuration at one corner; finish_runs waits for them."""
    built = ROOT / "build"
    for path in (built / "cosim" / "trim_counter.so", built / "netlists" / "sg13g2" / "ht_trim.spice"):
        if not path.is_file():
            pytest.fail(f"{path} is missing: run make first")
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    options = ["-D", f"deck={deck}"] if deck else []
    options += ["-D", f"netlists={netlists}"] if netlists else []
    command = ["signoff", "sim", CONFIG, "loop", "--schematic", "--corner", corner, "--samples", "0", "-j", str(jobs),
               "--at", "offset_lsb=" + ",".join(f"{target:g}" for target in targets), "--out", str(out), *options]
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return process, out, corner, targets


def finish_runs(started, timeout=900):
    """{target: log text} of started runs; a missing log fails."""
    process, out, corner, targets = started
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        pytest.fail(f"the loop runs at {corner} took over {timeout} s")
    logs = {}
    for target in targets:
        log = out / "spec" / "loop" / f"{corner}_offset_lsb_{target:g}" / "run.log"
        if not log.is_file():
            pytest.fail(f"{log} is missing:\n{output}")
        logs[target] = log.read_text()
    return logs


# The corners' runs are started together, one job each, so that the eleven runs keep both cores busy.
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    out = tmp_path_factory.mktemp("stopped")
    started = [start_runs(out / corner, corner, sorted(target for name, target in STOPPED if name == corner))
               for corner in sorted({corner for corner, _ in STOPPED})]
    found = {}
    for each in started:
        for target, log in finish_runs(each).items():
            found[each[2], target] = (log, each[1] / "spec" / "loop")
    return found


@pytest.mark.parametrize("corner, target", sorted(STOPPED))
def test_stopped_run_gives_its_figures(runs, corner, target):
    log, _ = runs[corner, target]
    assert "Timestep too small" not in log
    figures = spice.values(log)
    assert all(name in figures for name in FIGURES), [name for name in FIGURES if name not in figures]


@pytest.mark.parametrize("corner, target", sorted(STOPPED))
def test_stopped_run_agrees_with_the_model(runs, corner, target):
    _, folder = runs[corner, target]
    found = loop.compare_runs(folder, {(name, value) for name, value in STOPPED if name == corner})
    assert found[corner, target] == []


def unkept_copy(tmp_path):
    """A copy of the SG13G2 netlists with the planted patch that takes out the comparator's keepers."""
    copy = tmp_path / "netlists" / "sg13g2"
    shutil.copytree(ROOT / "netlists" / "sg13g2", copy)
    applied = subprocess.run(["git", "apply", str(UNKEPT)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    assert "xmkp1" not in (copy / "ht_trim.spice").read_text()
    return copy


def patched_bench(tmp_path, patch, gone):
    """A copy of the benches with a planted patch applied; gone must no longer be in the loop bench."""
    copy = tmp_path / "benches"
    shutil.copytree(ROOT / "benches", copy)
    applied = subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    assert gone not in (copy / "loop.sp").read_text()
    return copy / "loop.sp"


# PLANTED COPIES
# The six planted copies run together, one job each, in one fixture, and each test reads its own log.
PLANTED = {"long_step": ("ss", -2.4), "tera_shunt": ("ff", 0.05), "unkept": ("tt", -6.7), "unshunted": ("ff", -2.4),
           "bridge_band": ("ff", -6.7), "default_abstol": ("ss", -6.7)}


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    base = tmp_path_factory.mktemp("planted")
    copies = {"long_step": {"deck": patched_bench(base / "long_step", LONG_STEP, "11.5u 0 1n")},
              "tera_shunt": {"deck": patched_bench(base / "tera_shunt", TERA_SHUNT, "rshunt=1e10")},
              "unkept": {"netlists": unkept_copy(base / "unkept")},
              "unshunted": {"deck": patched_bench(base / "unshunted", UNSHUNTED, "rshunt")},
              "bridge_band": {"deck": patched_bench(base / "bridge_band", BRIDGE_BAND, "in_low={0.5*vdd}")},
              "default_abstol": {"deck": patched_bench(base / "default_abstol", DEFAULT_ABSTOL, "abstol")}}
    started = {name: start_runs(base / name / "run", PLANTED[name][0], [PLANTED[name][1]], **copies[name])
               for name in PLANTED}
    return {name: finish_runs(each)[PLANTED[name][1]] for name, each in started.items()}


# With the divider's bias from Iref, a copy with the 2 ns step ran all eleven cases to the end (tt at 3.05, -0.05
# and -6.7, tt_bcs at 3.3, sf at 0.6 and 6.2, ss at 6.05 and -2.4, ff at 6.05, -2.4 and 0.05 steps), so this
# planted case no longer fails; it stands under haultrim:stop-guards in signoff/pending.
@pytest.mark.xfail(reason="haultrim:stop-guards: with the bias from Iref the 2 ns copy finishes at -2.4 steps and ss",
                   strict=True)
def test_bench_with_the_two_ns_step_stops(planted):
    assert f"Timestep too small; time = {STOPPED['ss', -2.4]:g}" in planted["long_step"]


# Once the divider was sized by haultrim size dac, the copy with the shunt at 1 TOhm ran its case to the end, so
# this planted case no longer fails either.
@pytest.mark.xfail(reason="haultrim:stop-guards: with the sized divider the 1 TOhm copy finishes at 0.05 steps and ff",
                   strict=True)
def test_bench_with_the_tera_shunt_stops(planted):
    assert f"Timestep too small; time = {STOPPED['ff', 0.05]:g}" in planted["tera_shunt"]


# The expected failures below read copies that the fixture patched, and a patch that no longer applied would fail
# the fixture; this test applies each patch on its own as well, without simulating.
def test_planted_copies_of_the_guards_apply(tmp_path):
    unkept_copy(tmp_path / "unkept")
    patched_bench(tmp_path / "unshunted", UNSHUNTED, "rshunt")
    patched_bench(tmp_path / "long_step", LONG_STEP, "11.5u 0 1n")
    patched_bench(tmp_path / "tera_shunt", TERA_SHUNT, "rshunt=1e10")
    patched_bench(tmp_path / "bridge_band", BRIDGE_BAND, "in_low={0.5*vdd}")
    patched_bench(tmp_path / "default_abstol", DEFAULT_ABSTOL, "abstol")


# The band stopped the locked run at -6.7 steps and ff while the SG13G2 cg_out was 0.5 um long; with the record
# that the sizer wrote once cg_out may be as short as the kit allows, the copy runs the case to the end.
@pytest.mark.xfail(reason="haultrim:stop-guards: with the final SG13G2 record the band copy finishes at -6.7 steps "
                          "and ff", strict=True)
def test_bench_with_the_bridge_band_stops(planted):
    assert f"Timestep too small; time = {STOPPED['ff', -6.7]:g}" in planted["bridge_band"]


# With the bench's largest step at 1 ns, a copy without the keepers or without the shunt ran these cases to the
# end, so neither mend has a planted case that fails; both stand as haultrim:stop-guards in signoff/pending.
@pytest.mark.xfail(reason="haultrim:stop-guards: with the 1 ns step the run finishes without the keepers",
                   strict=True)
def test_comparator_without_keepers_stops(planted):
    assert f"Timestep too small; time = {STOPPED['tt', -6.7]:g}" in planted["unkept"]


@pytest.mark.xfail(reason="haultrim:stop-guards: with the 1 ns step the run finishes without the shunt", strict=True)
def test_bench_without_the_shunt_stops(planted):
    assert f"Timestep too small; time = {STOPPED['ff', -2.4]:g}" in planted["unshunted"]


# The copy with ngspice's absolute current tolerance stops the locked run at -6.7 steps and ss on the committed
# records, where the bench with 0.1 pA runs it to the end (the case above).
def test_bench_with_the_default_abstol_stops(planted):
    assert f"Timestep too small; time = {STOPPED['ss', -6.7]:g}" in planted["default_abstol"]
