import math
import shutil
import subprocess

import pytest

from haultrim import ROOT, loop, spice

CONFIG = "signoff/trim_sky130.toml"
TARGETS = [-9.0, -6.7, -2.4, 0.6, 3.3, 6.2, 9.0]  # the five locked targets and one beyond each end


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


# THE MODEL AGAINST THE CO-SIMULATION

def test_model_agrees_with_the_extracted_loop_at_tt(tmp_path):
    layout = ROOT / "build" / "layout" / "sky130" / "ht_trim.gds"
    cosim = ROOT / "build" / "cosim" / "trim_counter.so"
    for path in (layout, cosim):
        if not path.is_file():
            pytest.fail(f"{path} is missing: run make first")
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    out = tmp_path / "loop"
    targets = ",".join(f"{target:g}" for target in TARGETS)
    done = subprocess.run(["signoff", "sim", CONFIG, "loop", "--corner", "tt", "--samples", "0", "-j", "2",
                           "--at", f"offset_lsb={targets}", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=900)
    logs = {float(path.parent.name.removeprefix("tt_offset_lsb_")): path
            for path in (out / "spec" / "loop").glob("tt_offset_lsb_*/run.log")}
    found = {}
    for target in TARGETS:
        if target not in logs:
            pytest.fail(f"no run log for offset_lsb = {target:g}:\n{done.stdout}{done.stderr}")
        wrong = loop.disagreements(loop.search(target), spice.values(logs[target].read_text()))
        if wrong:
            found[target] = wrong
    assert found == {}
