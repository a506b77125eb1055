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
