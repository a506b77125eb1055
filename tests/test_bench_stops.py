import re
import shutil
import subprocess

import pytest

from haultrim import ROOT

BENCHES = ROOT / "benches"
FAULT = ROOT / "tests" / "faults" / "probe_runs_to_stop_time.patch"

TRAN = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.IGNORECASE)
STOP = re.compile(r"^\s*stop\s+when\s+time\s*(?:>|gt)\s*(\S+)\s*$", re.IGNORECASE)
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.IGNORECASE)

def number(text):
    match = NUMBER.match(text)
    if not match:
        return None
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def variable(text):
    return text[2:] if text.startswith("$&") else None


def lines_of(text):
    """Command lines without comments and with their 1-based numbers."""
    found = []
    for index, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped and not stripped.startswith("*"):
            found.append((index, stripped))
    return found


def transients(text):
    return [(index, line) for index, line in lines_of(text) if TRAN.match(line)]


def last_assignment(lines, name, before):
    """Position in lines of the last `let name = ...` before position before, or None."""
    pattern = re.compile(rf"^let\s+{re.escape(name)}\s*=")
    spots = [spot for spot in range(before) if pattern.match(lines[spot][1])]
    return spots[-1] if spots else None


def stop_problem(text, number_of_line):
    """Why the transient on that line is not ended by a stop past its window before its stop time, or None.

    The rule is textual. Between the transient before (or the top of the file) and this one a line must set
    `stop when time > X`, and X must lie below the stop time: both literal numbers, or the stop time a
    variable last set to `X + T` with T positive and X not set again in between.
    """
    lines = lines_of(text)
    here = next(spot for spot, (index, _) in enumerate(lines) if index == number_of_line)
    tran = TRAN.match(lines[here][1])
    if lines[here][1].startswith("."):
        return "a .tran line can't be given a stop in the control block"
    previous = [spot for spot in range(here) if TRAN.match(lines[spot][1])]
    start = previous[-1] + 1 if previous else 0
    stops = [STOP.match(line)[1] for _, line in lines[start:here] if STOP.match(line)]
    if not stops:
        return "no `stop when time > X` before it"
    tstop = tran[2]
    for ending in stops:
        if number(ending) is not None and number(tstop) is not None:
            if number(ending) < number(tstop):
                return None
            continue
        ending_name, tstop_name = variable(ending), variable(tstop)
        if ending_name is None or tstop_name is None:
            continue
        spot = last_assignment(lines, tstop_name, here)
        if spot is None:
            continue
        margin = re.match(rf"^let\s+{re.escape(tstop_name)}\s*=\s*{re.escape(ending_name)}\s*\+\s*(\S+)$",
                          lines[spot][1])
        if not margin or not (number(margin[1]) or 0) > 0:
            continue
        moved = last_assignment(lines, ending_name, here)
        if moved is not None and moved > spot:
            continue
        return None
    return f"no stop below the stop time {tstop} (stops at {', '.join(stops)})"


def bench_transients():
    found = []
    for path in sorted([*BENCHES.glob("*.sp"), *BENCHES.glob("*.inc")]):
        for index, line in transients(path.read_text()):
            found.append((path.name, index, line))
    return found


FOUND = bench_transients()


# EVERY TRANSIENT OF THE BENCHES

@pytest.mark.parametrize("name,index", [pytest.param(name, index, id=f"{name}:{index}") for name, index, _ in FOUND])
def test_transient_stops_past_its_window(name, index):
    problem = stop_problem((BENCHES / name).read_text(), index)
    assert problem is None, f"{name}:{index}: {problem}"


def test_transients_are_found():
    names = {name for name, _, _ in FOUND}
    assert {"probe.inc", "offset.sp", "loop.sp", "dac_settle.sp"} <= names


# PLANTED CASES

def only_transient(text):
    (index, _), = transients(text)
    return index


def test_probe_without_time_stop_fails_the_rule():
    text = (BENCHES / "probe.inc").read_text()
    lines = text.splitlines(keepends=True)
    assert sum(line.strip().startswith("stop when time") for line in lines) == 1
    planted = "".join(line for line in lines if not line.strip().startswith("stop when time"))
    assert "no `stop when time" in stop_problem(planted, only_transient(planted))


def test_probe_running_to_its_stop_time_fails_the_rule(tmp_path):
    shutil.copytree(BENCHES, tmp_path / "benches")
    applied = subprocess.run(["git", "apply", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    text = (tmp_path / "benches" / "probe.inc").read_text()
    assert stop_problem(text, only_transient(text)) is not None


def test_stop_at_the_stop_time_fails_the_rule():
    text = "let ending = edge + 50p + probe_window\nlet tstop = ending\nstop when time > $&ending\ntran 40p $&tstop\n"
    assert "below the stop time" in stop_problem(text, 4)


def test_window_set_again_after_the_stop_time_fails_the_rule():
    text = "let tstop = ending + 1n\nlet ending = tstop\nstop when time > $&ending\ntran 40p $&tstop\n"
    assert "below the stop time" in stop_problem(text, 4)


def test_literal_transients():
    assert "no `stop when time" in stop_problem(".control\ntran 1n 18u\n.endc\n", 2)
    assert stop_problem(".control\nstop when time > 17.99u\ntran 1n 18u\n.endc\n", 3) is None
    assert "below the stop time" in stop_problem("stop when time > 18u\ntran 1n 18u\n", 2)
