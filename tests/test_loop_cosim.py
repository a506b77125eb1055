import math
import shutil
import subprocess

import pytest

from haultrim import ROOT, cli, loop

CONFIG = "signoff/trim_sky130.toml"
OUTSIDE = [-9.0, 9.0]  # one target beyond each end of the range


def printed(result):
    """The figures that a loop bench run would print for the model's search."""
    figures = {f"word_{edge}": float(result.words[edge - 1] if edge <= result.clocks else result.word)
               for edge in range(1, 10)}
    return dict(figures, clocks=float(result.clocks), code=float(result.word))


# THE COMPARISON

def test_equal_runs_agree():
    result = loop.search(3.3)
    assert loop.disagreements(result, printed(result)) == []


def test_word_after_one_edge_differs():
    result = loop.search(3.3)
    figures = dict(printed(result), word_3=5.0)
    assert loop.disagreements(result, figures) == ["after edge 3 the bench has 0101, the model 0010"]


def test_word_after_done_must_hold():
    result = loop.search(3.3)
    assert result.clocks == 6
    figures = dict(printed(result), word_8=5.0)
    assert loop.disagreements(result, figures) == ["after edge 8 the bench has 0101, the model 0100"]


@pytest.mark.parametrize("bench, model", [(9.0, 6.0), (6.0, 9.0)])
def test_clock_counts_differ_either_way(bench, model):
    result = loop.search(6.2 if model == 9.0 else 3.3)
    figures = dict(printed(result), clocks=bench)
    assert loop.disagreements(result, figures) == [f"the bench takes {bench:.0f} clocks, the model {model:.0f}"]


def test_final_codes_differ():
    result = loop.search(-2.4)
    figures = dict(printed(result), code=float(result.word ^ 1))
    assert len(loop.disagreements(result, figures)) == 1


@pytest.mark.parametrize("edit", [lambda f: f.pop("word_9"), lambda f: f.pop("clocks"),
                                  lambda f: f.update(word_2=math.nan),
                                  lambda f: f.update(code=2.5)])
def test_missing_or_garbled_figure_fails(edit):
    result = loop.search(0.6)
    figures = printed(result)
    edit(figures)
    assert loop.disagreements(result, figures) != []


# RUN FOLDERS OF THE LOOP BENCH

def write_run(folder, name, figures):
    run = folder / name
    run.mkdir(parents=True)
    run.joinpath("run.log").write_text("".join(f"{key} = {value:g}\n" for key, value in figures.items()))


LOCKED = {(corner, target) for corner in ("tt", "ss", "ff") for target in (-6.7, -2.4, 0.6, 3.3, 6.2)}


def write_locked_runs(folder, runs=LOCKED):
    for corner, target in runs:
        write_run(folder, f"{corner}_offset_lsb_{target:g}", printed(loop.search(target)))


def test_agreeing_runs_of_every_corner_are_read(tmp_path):
    runs = {(corner, target) for corner in ("tt", "ss") for target in (-2.4, 6.2)}
    write_locked_runs(tmp_path, runs)
    found = loop.compare_runs(tmp_path, runs)
    assert sorted(found) == [("ss", -2.4), ("ss", 6.2), ("tt", -2.4), ("tt", 6.2)]
    assert all(wrong == [] for wrong in found.values())


def test_one_wrong_run_fails_the_command(tmp_path, capsys):
    write_locked_runs(tmp_path, LOCKED - {("ss", 3.3)})
    write_run(tmp_path, "ss_offset_lsb_3.3", dict(printed(loop.search(3.3)), code=5.0))
    found = loop.compare_runs(tmp_path, LOCKED)
    assert found["tt", 3.3] == []
    assert found["ss", 3.3] == ["the bench ends at 0101, the model at 0100"]
    assert cli.main(["loopcheck", CONFIG, str(tmp_path)]) == 1
    assert "ss offset_lsb 3.3: the bench ends at 0101" in capsys.readouterr().out


def test_every_locked_run_agreeing_passes_the_command(tmp_path):
    write_locked_runs(tmp_path)
    assert cli.main(["loopcheck", CONFIG, str(tmp_path)]) == 0


@pytest.mark.parametrize("make", [
    lambda folder: None,
    lambda folder: (folder / "tt_offset_lsb_0.6").mkdir(),
    lambda folder: write_run(folder, "tt_offset_lsb_x", {"clocks": 5.0}),
    lambda folder: write_run(folder, "tt_offset_lsb_0.6", {"clocks": math.nan}),
])
def test_empty_or_broken_folder_is_an_error(tmp_path, make):
    make(tmp_path)
    with pytest.raises(loop.LoopError):
        loop.compare_runs(tmp_path, {("tt", 0.6)})
    assert cli.main(["loopcheck", CONFIG, str(tmp_path)]) == 2


# A folder that holds only some of the locked runs, written from the model's own search, must not pass.
@pytest.mark.parametrize("runs, message", [
    (LOCKED - {("ss", 0.6)}, "ss offset_lsb 0.6 missing"),
    ({("tt", 0.6)}, "ff offset_lsb -6.7 missing"),
    (LOCKED | {("tt", 1.5)}, "tt offset_lsb 1.5 not expected"),
    (LOCKED | {("sf", 0.6)}, "sf offset_lsb 0.6 not expected"),
])
def test_missing_extra_or_foreign_corner_run_is_an_error(tmp_path, capsys, runs, message):
    write_locked_runs(tmp_path, runs)
    with pytest.raises(loop.LoopError, match=message):
        loop.compare_runs(tmp_path, LOCKED)
    assert cli.main(["loopcheck", CONFIG, str(tmp_path)]) == 2
    assert message in capsys.readouterr().err


# THE LOCKED RUNS OF A CONFIGURATION

@pytest.mark.parametrize("config", ["signoff/trim_sky130.toml", "signoff/trim_sg13g2.toml"])
def test_configurations_hold_the_locked_targets_at_three_corners(config):
    assert loop.locked_runs(config) == LOCKED


def write_config(folder, rows, corners=("tt", "ss")):
    limits = folder / "limits.toml"
    limits.write_text("".join(f'[[corner]]\nname = "{name}"\n\n' for name in corners) + rows)
    config = folder / "config.toml"
    config.write_text(f'include = "{limits}"\n')
    return config


def test_rows_without_corners_take_every_corner_of_the_included_file(tmp_path):
    config = write_config(tmp_path, '[[spec]]\nname = "a"\nfigure = "loop.clocks"\nat = {offset_lsb = 1.5}\n')
    assert loop.locked_runs(config) == {("tt", 1.5), ("ss", 1.5)}


@pytest.mark.parametrize("rows", [
    '[[spec]]\nname = "a"\nfigure = "loop.clocks"\n',
    '[[spec]]\nname = "a"\nfigure = "dac.dnl_lsb"\nat = {offset_lsb = 1.5}\n',
    '[[spec]\nname = "a"\n',
])
def test_configuration_without_loop_targets_is_an_error(tmp_path, rows):
    with pytest.raises(loop.LoopError):
        loop.locked_runs(write_config(tmp_path, rows))


def test_missing_configuration_is_an_error(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.locked_runs(tmp_path / "none.toml")
    assert cli.main(["loopcheck", str(tmp_path / "none.toml"), str(tmp_path)]) == 2


# MEASURED TRANSFERS AND THE EDGE ROWS

def transfer_figures(plus_one_ua=2.5):
    """The sunk_ua figures that a dac bench run prints, ideal but for the +0 to +1 step."""
    figures = {f"sunk_ua_{word:04b}": current * 1e6 for word, current in loop.ideal_transfer().items()}
    figures = {name: value + (plus_one_ua - 2.5 if name.startswith("sunk_ua_1") and name != "sunk_ua_1000" else 0)
               for name, value in figures.items()}
    return figures


def test_model_residual_past_the_first_edge_matches_the_hand_calculation():
    # -0.05 steps loads b3 = 1 and stops at 1001, past the target by the step less 0.05 steps:
    # 2.676 uA x 10 kOhm = 26.76 mV = 1.0704 steps, less 0.05, is 1.0204 LSB.
    transfer = loop.transfer_from_figures(transfer_figures(2.676))
    result = loop.search(-0.05, transfer)
    assert result.word == 0b1001
    assert result.error_lsb == pytest.approx(1.0204, abs=1e-9)


@pytest.mark.parametrize("edit", [lambda f: f.pop("sunk_ua_1001"), lambda f: f.update(sunk_ua_0011=math.nan)])
def test_missing_or_garbled_transfer_figure_fails(edit):
    figures = transfer_figures()
    edit(figures)
    with pytest.raises(loop.LoopError):
        loop.transfer_from_figures(figures)


@pytest.mark.parametrize("shift", [0.0099, -0.0099])
def test_error_within_the_tolerance_agrees(shift):
    result = loop.search(-0.05, loop.transfer_from_figures(transfer_figures(2.6)))
    figures = dict(printed(result), error_lsb=result.error_lsb + shift)
    assert loop.disagreements(result, figures, error_tolerance_lsb=loop.ERROR_TOLERANCE_LSB) == []


@pytest.mark.parametrize("shift", [0.0101, -0.0101])
def test_error_just_past_the_tolerance_either_way_fails(shift):
    result = loop.search(-0.05, loop.transfer_from_figures(transfer_figures(2.6)))
    figures = dict(printed(result), error_lsb=result.error_lsb + shift)
    assert len(loop.disagreements(result, figures, error_tolerance_lsb=loop.ERROR_TOLERANCE_LSB)) == 1
    assert loop.disagreements(result, figures) == []


@pytest.mark.parametrize("edit", [lambda f: f.pop("error_lsb"), lambda f: f.update(error_lsb=math.nan)])
def test_missing_or_garbled_error_fails_against_a_transfer(edit):
    result = loop.search(0.05)
    figures = dict(printed(result), error_lsb=result.error_lsb)
    edit(figures)
    assert loop.disagreements(result, figures, error_tolerance_lsb=loop.ERROR_TOLERANCE_LSB) != []


# The SKY130 divider's average step is 0.96 of 25 mV, so its end and ripple targets sit at its own edges
# (signoff/trim_sky130.toml, Edges of the search); the SG13G2 divider's steps are those of Iref/8.
EDGE_TARGETS = {"signoff/trim_sky130.toml": ((-5.8, -0.05, 0.05, 5.8), 2.82),
                "signoff/trim_sg13g2.toml": ((-6.05, -0.05, 0.05, 6.05), 2.95)}


# The edge and ripple checks below write folders of the SG13G2 configuration's targets.
EDGE_CONFIG = "signoff/trim_sg13g2.toml"
EDGES = {(corner, target) for corner in ("tt", "ss", "ff") for target in EDGE_TARGETS[EDGE_CONFIG][0]}


@pytest.mark.parametrize("config", sorted(EDGE_TARGETS))
def test_configurations_hold_the_edge_and_ripple_targets(config):
    edges, ripple = EDGE_TARGETS[config]
    assert loop.locked_runs(config, "loop_edge") == {(corner, target) for corner in ("tt", "ss", "ff")
                                                    for target in edges}
    assert loop.locked_runs(config, "loop_ripple") == {(corner, ripple) for corner in ("tt", "ss", "ff")}


def test_trip_point_past_the_margin_carries_the_search_one_word_on():
    # 2.95 steps reaches the target at 0011 with 0.05 steps, 1.25 mV, to spare. A trip point of target - Vout
    # above that carries the search to 0100, 1.05 LSB away.
    assert (loop.search(2.95, comparator_offset_mv=1.2).word, loop.search(2.95).error_lsb) == (0b0011,
                                                                                              pytest.approx(0.05))
    result = loop.search(2.95, comparator_offset_mv=1.3)
    assert (result.word, result.error_lsb) == (0b0100, pytest.approx(1.05))


VALUES = """offset_systematic,tt,0.42,mV,layout
sourced_offset,tt,0.69,mV,layout
sourced_offset,tt_sample_1,2.0,mV,layout
sourced_offset,ss,0.58,mV,layout
sourced_offset,ff,0.8,mV,layout
loop_error,tt offset_lsb=3.3,0.71,LSB,layout
"""


def test_trip_points_are_read_per_corner(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    assert loop.read_trips(tmp_path / "values.csv") == {"tt": 0.69, "ss": 0.58, "ff": 0.8}


@pytest.mark.parametrize("text", ["", VALUES + "sourced_offset,ss,0.6,mV,layout\n",
                                  VALUES.replace("0.58", "x"), VALUES.replace("0.58,mV", "0.58,V"),
                                  VALUES.replace("0.58", "nan"), "sourced_offset,tt,0.69\n"])
def test_missing_repeated_or_garbled_trip_points_fail(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(loop.LoopError):
        loop.read_trips(tmp_path / "values.csv")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.read_trips(tmp_path / "values.csv")


def write_edge_folders(folder, plus_one_ua, bench_plus_one_ua=None, corners=("tt", "ss", "ff"), trip_mv=0.0,
                       bench_trip_mv=None):
    """A spec/dac folder measured with plus_one_ua, a values.csv with trip_mv, and edge runs whose bench had
    bench_plus_one_ua and bench_trip_mv."""
    bench_transfer = loop.transfer_from_figures(transfer_figures(bench_plus_one_ua or plus_one_ua))
    folder.joinpath("values.csv").write_text("".join(f"sourced_offset,{corner},{trip_mv},mV,layout\n"
                                                     for corner in corners))
    for corner in corners:
        write_run(folder / "dac", corner, transfer_figures(plus_one_ua))
        write_run(folder / "dac", f"{corner}_sample_1", transfer_figures(9.0))
    for corner, target in EDGES:
        result = loop.search(target, bench_transfer, trip_mv if bench_trip_mv is None else bench_trip_mv)
        write_run(folder / "loop_edge", f"{corner}_offset_lsb_{target:g}",
                  dict(printed(result), error_lsb=result.error_lsb))


def edge_check(folder):
    return ["loopcheck", EDGE_CONFIG, str(folder / "loop_edge"), "--bench", "loop_edge", "--transfers",
            str(folder / "dac"), "--trips", str(folder / "values.csv")]


def test_edge_runs_on_their_measured_transfer_pass_the_command(tmp_path, capsys):
    write_edge_folders(tmp_path, 2.676)
    transfers = loop.read_run_transfers(tmp_path / "dac")
    assert sorted(transfers) == ["ff", "ss", "tt"]
    assert transfers["tt"][0b1001] == pytest.approx(2.676e-6)
    assert cli.main(edge_check(tmp_path)) == 0
    assert "tt offset_lsb -0.05: agrees word for word, error_lsb within 0.01 LSB" in capsys.readouterr().out


def test_edge_runs_against_another_transfer_fail_the_command(tmp_path, capsys):
    # The bench's +1 step is 0.02 LSB larger than the measured one, so the residual at -0.05 differs.
    write_edge_folders(tmp_path, 2.676, bench_plus_one_ua=2.726)
    assert cli.main(edge_check(tmp_path)) == 1
    out = capsys.readouterr().out
    assert "tt offset_lsb -0.05: the bench ends 1.0404 LSB from the target, the model 1.0204 LSB" in out
    assert "tt offset_lsb 0.05: agrees" in out


# On the ideal divider 6.05 steps reaches 0110 with Vout 1.25 mV above the target, so the search stops there
# for a trip point of target - Vout below -1.25 mV and goes on to 0111 above it. The bench may decide either
# way for a model trip point within 0.25 mV of its own.
@pytest.mark.parametrize("bench_trip_mv, trip_mv, agrees", [
    (-1.4, -1.05, True), (-1.4, -0.95, False),
    (-1.1, -1.45, True), (-1.1, -1.55, False),
])
def test_decision_within_the_trip_margin_may_go_either_way(tmp_path, bench_trip_mv, trip_mv, agrees):
    assert loop.search(6.05, comparator_offset_mv=bench_trip_mv).word == (0b0110 if bench_trip_mv < -1.25 else 0b0111)
    write_edge_folders(tmp_path, 2.5, trip_mv=trip_mv, bench_trip_mv=bench_trip_mv)
    found = loop.compare_runs(tmp_path / "loop_edge", EDGES, loop.read_run_transfers(tmp_path / "dac"),
                              loop.read_trips(tmp_path / "values.csv"))
    assert (found["tt", 6.05] == []) == agrees


@pytest.mark.parametrize("corners", [(), ("tt", "ss")])
def test_edge_runs_without_a_transfer_for_their_corner_are_an_error(tmp_path, corners):
    write_edge_folders(tmp_path, 2.5, corners=corners)
    assert cli.main(edge_check(tmp_path)) == 2


def test_transfer_without_trip_points_is_an_error(tmp_path):
    write_edge_folders(tmp_path, 2.5)
    with pytest.raises(loop.LoopError):
        loop.compare_runs(tmp_path / "loop_edge", EDGES, loop.read_run_transfers(tmp_path / "dac"))


# THE MODEL AGAINST THE CO-SIMULATION
# The sign-off runs hold the locked targets at every corner, which make predictions compares through
# haultrim loopcheck, so this test runs only the two targets beyond the range.

def test_model_agrees_with_the_extracted_loop_outside_the_range(tmp_path):
    layout = ROOT / "build" / "layout" / "sky130" / "ht_trim.gds"
    cosim = ROOT / "build" / "cosim" / "trim_counter.so"
    for path in (layout, cosim):
        if not path.is_file():
            pytest.fail(f"{path} is missing: run make first")
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    out = tmp_path / "loop"
    targets = ",".join(f"{target:g}" for target in OUTSIDE)
    done = subprocess.run(["signoff", "sim", CONFIG, "loop", "--corner", "tt", "--samples", "0", "-j", "2",
                           "--at", f"offset_lsb={targets}", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=900)
    folder = out / "spec" / "loop"
    if len(list(folder.glob("tt_offset_lsb_*/run.log"))) != len(OUTSIDE):
        pytest.fail(f"expected {len(OUTSIDE)} run logs under {folder}:\n{done.stdout}{done.stderr}")
    found = loop.compare_runs(folder, {("tt", target) for target in OUTSIDE})
    assert sorted(offset for _, offset in found) == OUTSIDE
    assert {key: wrong for key, wrong in found.items() if wrong} == {}


# THE RIPPLE RUNS
# The model has no supply, so a ripple run agrees with it only where the ripple moves no decision.
RIPPLE = [(corner, EDGE_TARGETS[EDGE_CONFIG][1]) for corner in ("tt", "ss", "ff")]


def write_ripple_folders(folder, words=None, suffix="_ripple_mv_50"):
    write_edge_folders(folder, 2.5)
    transfer = loop.read_run_transfers(folder / "dac")
    for corner, target in RIPPLE:
        result = loop.search(target, transfer[corner], 0.0)
        figures = dict(printed(result), error_lsb=result.error_lsb)
        if words and corner in words:
            figures.update(words[corner])
        write_run(folder / "loop_ripple", f"{corner}_offset_lsb_{target:g}{suffix}", figures)


def ripple_check(folder):
    return ["loopcheck", EDGE_CONFIG, str(folder / "loop_ripple"), "--bench", "loop_ripple", "--transfers",
            str(folder / "dac"), "--trips", str(folder / "values.csv")]


def test_ripple_runs_that_end_as_the_model_pass_the_command(tmp_path, capsys):
    write_ripple_folders(tmp_path)
    assert cli.main(ripple_check(tmp_path)) == 0
    assert "ss offset_lsb 2.95: agrees word for word" in capsys.readouterr().out


def test_ripple_run_carried_one_word_on_fails_the_command(tmp_path, capsys):
    # as the drawn divider did before its filtered rail: 0100 with 1.05 LSB at tt
    write_ripple_folders(tmp_path, {"tt": {"word_5": 4.0, "word_6": 4.0, "word_7": 4.0, "word_8": 4.0,
                                           "word_9": 4.0, "code": 4.0, "clocks": 6.0, "error_lsb": 1.05}})
    assert cli.main(ripple_check(tmp_path)) == 1
    out = capsys.readouterr().out
    assert "tt offset_lsb 2.95: the bench ends 1.0500 LSB from the target" in out
    assert "ff offset_lsb 2.95: agrees" in out


def test_garbled_ripple_folder_is_an_error(tmp_path):
    write_ripple_folders(tmp_path, suffix="_ripple_mv_x")
    assert cli.main(ripple_check(tmp_path)) == 2
