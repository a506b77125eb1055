import json

import pytest

from haultrim import ROOT, loop, residual

STEP = loop.IREF / 8


def transfer_with(first_positive=1.0, first_negative=1.0, gain=1.0):
    """A divider of equal steps times gain, whose +0 to +1 and -0 to -1 steps are given in steps."""
    transfer = {}
    for word in loop.WORDS:
        magnitude = word & 7
        first = first_positive if word & 8 else first_negative
        steps = 0.0 if magnitude == 0 else first + gain * (magnitude - 1)
        transfer[word] = (1 if word & 8 else -1) * steps * STEP
    return transfer


def run_log(transfer, trip_mv=0.0, edges=0, drop=None):
    lines = [f"sunk_ua_{word:04b} = {current * 1e6!r}" for word, current in transfer.items()
             if f"sunk_ua_{word:04b}" != drop]
    if drop != "sourced_offset_mv":
        lines.append(f"sourced_offset_mv = {trip_mv!r}")
    lines.append(f"window_edges = {edges}")
    return "\n".join(lines) + "\n"


def test_targets_span_the_range_with_both_ends():
    targets = loop.sweep_targets()
    assert len(targets) == 1401
    assert targets[0] == -7 and targets[-1] == pytest.approx(7) and targets[700] == pytest.approx(0)


def test_a_step_that_does_not_divide_the_range_is_refused():
    with pytest.raises(loop.LoopError):
        loop.sweep_targets(step=0.3)
    with pytest.raises(loop.LoopError):
        loop.residual(transfer_with(), 0.0, targets=[])


# BY HAND
# A target d past the zero edge ends at the first word of its sign, one first step less d away. With the first
# positive step at 1.02 steps and every other step ideal, the worst target of the 0.01 grid lies 0.01 steps on
# the positive side (offset_lsb -0.01, Vout under the target), which leaves 1.02 - 0.01 = 1.01 LSB. The target
# at 0 is a tie that the search takes to the negative side, 1 LSB away, as it does every target on an edge.
def test_first_step_long_by_hand():
    found = loop.residual(transfer_with(first_positive=1.02), 0.0)
    assert found["residual_worst_lsb"] == pytest.approx(1.01, abs=1e-9)
    assert found["residual_worst_target_lsb"] == pytest.approx(-0.01)
    assert found["residual_over_percent"] == pytest.approx(100 / 1401)


def test_ideal_divider_stays_within_one_lsb():
    found = loop.residual(loop.ideal_transfer(), 0.0)
    assert found["residual_worst_lsb"] <= 1.0 + 1e-9
    assert found["residual_over_percent"] == 0


# JUST PAST THE LIMIT, both signs. The positive side's worst target lies 0.01 steps past the edge, the negative
# side's on it, where the tie at 0 goes.
@pytest.mark.parametrize("side, over_step, inside_step", [("first_positive", 1.0101, 1.0099),
                                                          ("first_negative", 1.0001, 0.9999)])
def test_just_past_and_just_inside_one_lsb(side, over_step, inside_step):
    over = loop.residual(transfer_with(**{side: over_step}), 0.0)
    inside = loop.residual(transfer_with(**{side: inside_step}), 0.0)
    assert over["residual_worst_lsb"] > 1 and over["residual_over_percent"] > 0
    assert inside["residual_worst_lsb"] <= 1 + 1e-9 and inside["residual_over_percent"] == 0


# THE WORST OF UNEQUAL SIDES, in both orders
def test_worst_side_is_found_in_both_orders():
    targets = [-0.01, 0.01]
    positive = loop.residual(transfer_with(first_positive=1.05, first_negative=1.02), 0.0, targets)
    negative = loop.residual(transfer_with(first_positive=1.02, first_negative=1.05), 0.0, targets)
    assert positive["residual_worst_lsb"] == pytest.approx(1.04, abs=1e-9)
    assert negative["residual_worst_lsb"] == pytest.approx(1.04, abs=1e-9)
    assert positive["residual_worst_target_lsb"] < 0 < negative["residual_worst_target_lsb"]


def test_a_trip_point_beyond_the_target_loads_the_wrong_sign():
    # 2.5 mV is 0.1 steps: a target 0.05 steps past zero on the side the trip point favours ends at the first
    # word of the other sign, 1.05 steps away.
    found = loop.residual(loop.ideal_transfer(), 2.5, targets=[-0.05, 0.05])
    assert found["residual_worst_lsb"] == pytest.approx(1.05, abs=1e-9)


# THE BENCH'S POST
def test_report_of_a_run():
    text = residual.report(run_log(transfer_with(first_positive=1.02)))
    values = dict(line.split(" = ") for line in text.splitlines())
    assert float(values["residual_worst_lsb"]) == pytest.approx(1.01, abs=1e-5)
    assert set(values) == {"residual_worst_lsb", "residual_worst_target_lsb", "residual_over_percent"}


@pytest.mark.parametrize("drop", ["sunk_ua_1001", "sourced_offset_mv"])
def test_a_missing_figure_fails(drop):
    with pytest.raises(loop.LoopError):
        residual.report(run_log(transfer_with(), drop=drop))


def test_a_trip_point_on_the_search_edge_fails():
    with pytest.raises(loop.LoopError, match="edge"):
        residual.report(run_log(transfer_with(), edges=1))


def test_a_run_without_window_edges_fails():
    text = run_log(transfer_with()).replace("window_edges = 0\n", "")
    with pytest.raises(loop.LoopError, match="edge"):
        residual.report(text)


def test_a_garbled_value_fails():
    text = run_log(transfer_with()).replace("sunk_ua_0011 = ", "sunk_ua_0011 = 7.5.1")
    with pytest.raises(loop.LoopError):
        residual.report(text)


def test_main_fails_without_a_run(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert residual.main([]) == 2
    assert residual.main([str(tmp_path / "run.log")]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(run_log(transfer_with(first_negative=1.03)))
    assert residual.main([]) == 0
    # the tie at target 0 goes to the negative side and ends a whole first step away
    assert "residual_worst_lsb = 1.03\n" in capsys.readouterr().out


# AGAINST THE LOOP BENCH
# The model's search on the divider and trip point that one loop_residual run measured, against the transistor
# loop of the loop_edge bench at the same corner: the same final word, and an error within the tolerance that
# haultrim loopcheck allows (0.01 LSB, a quarter of a millivolt), which a factor of 2 in the transfer or a
# trip point of the wrong sense would break.
BENCH = json.loads((ROOT / "tests" / "cases" / "residual_bench.json").read_text())


def bench_transfer(case):
    return loop.parse_transfer("\n".join(f"{word} {current!r}" for word, current in case["sunk_ua"].items()))


@pytest.mark.parametrize("corner", sorted(BENCH["corners"]))
def test_model_on_a_measured_divider_agrees_with_the_loop_bench(corner):
    case = BENCH["corners"][corner]
    transfer = bench_transfer(case)
    for target, measured in case["bench"].items():
        result = loop.search(float(target), transfer, case["trip_mv"])
        assert f"{result.word:04b}" == measured["code"], target
        assert result.error_lsb == pytest.approx(measured["error_lsb"], abs=loop.ERROR_TOLERANCE_LSB), target


@pytest.mark.parametrize("corner", sorted(BENCH["corners"]))
def test_residual_is_no_less_than_the_bench_near_zero(corner):
    case = BENCH["corners"][corner]
    worst = loop.residual(bench_transfer(case), case["trip_mv"])["residual_worst_lsb"]
    nearest = max(case["bench"][target]["error_lsb"] for target in ("-0.01", "0.01"))
    assert worst >= nearest - loop.ERROR_TOLERANCE_LSB
