import math

import pytest
from benchrun import run_at_tt

from haultrim import ROOT, spice

CONFIG = "signoff/trim_sg13g2.toml"
CASE = "tests/cases/dac_bench.toml"
SCHEMATIC = ROOT / "build" / "netlists" / "sg13g2" / "ht_dac.spice"

# HAND CALCULATION
# The ladder halves iref at every node, so a step is iref/8 and full scale seven steps. The tolerance is
# well inside the distance to a factor of two or a swapped sign, and outside the schematic's own error.
IREF_UA = 20.0
HAND_UA = {"lsb_ua": IREF_UA / 8, "fullscale_pos_ua": 7 * IREF_UA / 8, "fullscale_neg_ua": 7 * IREF_UA / 8}
TOLERANCE = 0.03


def departures(found, hand=HAND_UA, tolerance=TOLERANCE):
    """Each hand figure that is missing from found or lies further than tolerance from its hand value."""
    wrong = []
    for name, expected in hand.items():
        if name not in found:
            wrong.append(f"{name} missing")
        elif not abs(found[name] - expected) <= tolerance * abs(expected):
            wrong.append(f"{name} = {found[name]} against {expected} by hand")
    return wrong


def dac_run(folder, config, *options):
    """Run the dac bench at tt without mismatch through signoff sim; returns (exit code, log text)."""
    return run_at_tt(folder / "run", config, "dac", options, timeout=300)


# THE BENCH AGAINST THE HAND CALCULATION

def test_step_and_full_scale_match_the_hand_calculation(tmp_path):
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing: run make netlists first")
    code, log = dac_run(tmp_path, CONFIG, "--schematic")
    assert code == 0, log
    assert departures(spice.values(log)) == []


def test_failed_operating_point_fails_the_run(tmp_path):
    # A zero-volt source from iout to vss inside the cell fights the bench's hold source, so no code solves.
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing: run make netlists first")
    text = SCHEMATIC.read_text()
    assert text.count(".ends") == 1
    broken = tmp_path / "ht_dac.spice"
    broken.write_text(text.replace(".ends", "vtie iout vss 0\n.ends"))
    code, log = dac_run(tmp_path, CASE, "-D", f"schematic={broken}")
    assert code != 0
    assert "Error: an operating point failed" in log
    printed = {line.split("=")[0].strip() for line in log.splitlines() if "=" in line}
    assert printed.isdisjoint({"lsb_ua", "dnl_lsb", "min_step_lsb", "fullscale_pos_ua", "fullscale_neg_ua",
                               "bus_gap_mv"})


# THE COMPARISON ITSELF

GOOD = {"lsb_ua": 2.5, "fullscale_pos_ua": 17.5, "fullscale_neg_ua": 17.5}


def test_hand_values_pass():
    assert departures(GOOD) == []


@pytest.mark.parametrize("name", sorted(GOOD))
@pytest.mark.parametrize("side", [1, -1])
def test_just_past_the_tolerance_fails(name, side):
    found = dict(GOOD, **{name: GOOD[name] * (1 + side * 1.01 * TOLERANCE)})
    assert departures(found) == [f"{name} = {found[name]} against {GOOD[name]} by hand"]


@pytest.mark.parametrize("name", sorted(GOOD))
@pytest.mark.parametrize("side", [1, -1])
def test_just_inside_the_tolerance_passes(name, side):
    assert departures(dict(GOOD, **{name: GOOD[name] * (1 + side * 0.99 * TOLERANCE)})) == []


@pytest.mark.parametrize("scale", [2, 0.5, -1])
def test_factor_of_two_and_swapped_sign_fail(scale):
    assert departures(dict(GOOD, lsb_ua=scale * GOOD["lsb_ua"])) != []


def test_missing_figure_fails():
    found = dict(GOOD)
    del found["fullscale_neg_ua"]
    assert departures(found) == ["fullscale_neg_ua missing"]


def test_nan_fails():
    assert departures(dict(GOOD, lsb_ua=math.nan)) != []


def test_garbled_log_fails():
    with pytest.raises(spice.SpiceError):
        spice.values("lsb_ua = 2.5.1\nfullscale_pos_ua = 17.5\n")
