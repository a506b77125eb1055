import hashlib
import shutil
import subprocess

import pytest

import icarus
from haultrim import ROOT

FAULT = ROOT / "tests" / "faults" / "counter_ignores_flip.patch"

# SEARCHES BY HAND
# Sensor offset in steps of Vout above the target at word 0000: (final word, falling edges, error in LSB).
# A search loads b3, counts the magnitude up to the first word past the target and asserts done one edge
# later, so it takes the final magnitude plus two edges.
CASES = {
    3.3: ("0100", 6, 0.7),
    -3.3: ("1100", 6, 0.7),
    0.6: ("0001", 3, 0.4),
    -2.4: ("1011", 5, 0.6),
    0.3: ("0001", 3, 0.7),
    -0.3: ("1001", 3, 0.7),
    6.2: ("0111", 9, 0.8),
    -6.7: ("1111", 9, 0.3),
    6.5: ("0111", 9, 0.5),  # flip seen at X111
    -6.5: ("1111", 9, 0.5),
    7.2: ("0111", 9, 0.2),  # no flip, done at X111
    -7.2: ("1111", 9, 0.2),
    7.7: ("0111", 9, 0.7),
    -7.7: ("1111", 9, 0.7),
    9.0: ("0111", 9, 2.0),
    -9.0: ("1111", 9, 2.0),
}
HELD_EDGES = 2  # the testbench runs on for two falling edges after done


def expected_edges(word):
    """(word, done) after every falling edge of a search that ends on word, with the edges that hold it."""
    magnitude = int(word[1:], 2)
    counting = [(f"{word[0]}{step:03b}", False) for step in range(magnitude + 1)]
    return counting + [(word, True)] * (1 + HELD_EDGES)


def departures(search, expected):
    word, clocks, error_lsb = expected
    wrong = []
    if search.clocks is None:
        wrong.append("done never asserted")
    elif (search.word, search.clocks) != (word, clocks):
        wrong.append(f"ended on {search.word} after {search.clocks} edges, not {word} after {clocks}")
    if search.error_lsb is not None and abs(search.error_lsb - error_lsb) > 1e-3:
        wrong.append(f"error {search.error_lsb} LSB, not {error_lsb}")
    if search.edges != expected_edges(word):
        wrong.append(f"edges {search.edges}")
    return wrong


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return icarus.build(tmp_path_factory.mktemp("counter"))


# ONE SEARCH

@pytest.mark.parametrize("offset_lsb", sorted(CASES))
def test_search(program, offset_lsb):
    run = icarus.run(program, offset_lsb)
    assert len(run.searches) == 1
    assert departures(run.searches[0], CASES[offset_lsb]) == []


# START DURING A SEARCH

@pytest.mark.parametrize("offset_lsb, abort, next_lsb", [(6.2, 4, -2.4), (-6.7, 7, 3.3), (0.6, 1, 9.0)])
def test_start_clears_the_word_at_once(program, offset_lsb, abort, next_lsb):
    run = icarus.run(program, offset_lsb, abort=abort, next=next_lsb)
    assert run.starts == [("0000", False)]
    first, second = run.searches
    assert first.clocks is None and len(first.edges) == abort
    assert not any(done for _, done in first.edges)
    assert departures(second, CASES[next_lsb]) == []


# RESTART AFTER DONE

@pytest.mark.parametrize("offset_lsb, next_lsb", [(3.3, 3.3), (3.3, -3.3), (-9.0, 0.6)])
def test_restart_after_done(program, offset_lsb, next_lsb):
    run = icarus.run(program, offset_lsb, next=next_lsb, restart="full")
    assert run.starts == [("0000", False)]
    assert [departures(search, CASES[offset])
            for search, offset in zip(run.searches, (offset_lsb, next_lsb))] == [[], []]


def test_short_start_pulse_loads_the_stale_decision(program):
    # A pulse inside the high phase sees no rising edge at 0000, so the first falling edge loads the decision
    # made at 0100 (Vout below the target) into b3. The next decision flips against it and the search stops
    # at 1000 with the full sensor offset left. This is why start_n must be low over a rising edge.
    run = icarus.run(program, 3.3, restart="short")
    assert run.starts == [("0000", False)]
    first, second = run.searches
    assert departures(first, CASES[3.3]) == []
    assert (second.word, second.clocks, second.error_lsb) == ("1000", 2, 3.3)


# RUNS THAT MUST FAIL

def copy_of_counter(folder, edit):
    text = icarus.RTL.read_text()
    changed = edit(text)
    assert changed != text
    path = folder / "trim_counter.v"
    path.write_text(changed)
    return path


def test_compile_error_fails(tmp_path):
    rtl = copy_of_counter(tmp_path, lambda text: text.replace("endmodule", ""))
    with pytest.raises(pytest.fail.Exception, match="iverilog failed"):
        icarus.build(tmp_path, rtl)


def test_run_without_end_line_fails(tmp_path):
    rtl = copy_of_counter(tmp_path, lambda text: text.replace("done <= 1'b1;", "$finish;"))
    with pytest.raises(pytest.fail.Exception, match="no end line"):
        icarus.run(icarus.build(tmp_path, rtl), 3.3)


def test_counter_that_never_finishes_fails(tmp_path):
    rtl = copy_of_counter(tmp_path, lambda text: text.replace("done <= 1'b1;", "done <= 1'b0;"))
    search = icarus.run(icarus.build(tmp_path, rtl), 3.3).searches[0]
    assert "done never asserted" in departures(search, CASES[3.3])


# PLANTED FAULT

def test_counter_ignores_flip_fails_the_testbench(tmp_path):
    product = hashlib.sha256(icarus.RTL.read_bytes()).hexdigest()
    (tmp_path / "rtl").mkdir()
    shutil.copy(icarus.RTL, tmp_path / "rtl")
    applied = subprocess.run(["git", "apply", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    program = icarus.build(tmp_path, tmp_path / "rtl" / "trim_counter.v")
    failing = {offset: departures(icarus.run(program, offset).searches[0], expected)
               for offset, expected in CASES.items()}
    failing = {offset: wrong for offset, wrong in failing.items() if wrong}
    assert 3.3 in failing and -3.3 in failing
    assert hashlib.sha256(icarus.RTL.read_bytes()).hexdigest() == product
