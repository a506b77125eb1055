import re
import shutil
import subprocess
from dataclasses import dataclass, field

import pytest

from haultrim import ROOT

RTL = ROOT / "rtl" / "trim_counter.v"
TESTBENCH = ROOT / "rtl" / "trim_counter_tb.v"
LINE = re.compile(r"(edge|done|start|timeout|end)\b((?: \S+)*)$")


@dataclass
class Search:
    edges: list = field(default_factory=list)  # (word, done) after every falling edge from the release of start
    clocks: int | None = None
    word: str | None = None
    error_lsb: float | None = None


@dataclass
class Run:
    searches: list
    starts: list  # (word, done) 1 ns after start is asserted


def build(folder, rtl=RTL):
    """Compile the counter testbench with iverilog; a missing tool or a compile error fails the test."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    program = folder / "trim_counter_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(rtl), str(TESTBENCH)],
                          capture_output=True, text=True, timeout=60)
    if done.returncode or not program.is_file():
        pytest.fail(f"iverilog failed (exit {done.returncode}):\n{done.stdout}{done.stderr}")
    return program


def run(program, offset_lsb, **plusargs):
    """One testbench run from a sensor offset in steps; a run without its end line fails the test."""
    arguments = [f"+offset={offset_lsb}"] + [f"+{name}={value}" for name, value in plusargs.items()]
    done = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    lines = [line.strip() for line in done.stdout.splitlines() if LINE.match(line.strip())]
    if done.returncode or "end" not in lines:
        pytest.fail(f"vvp gave no end line (exit {done.returncode}):\n{output}")
    return parse(lines)


def parse(lines):
    searches = {}
    starts = []
    for line in lines:
        kind, *fields = line.split()
        if kind == "start":
            starts.append((fields[0], fields[1] == "1"))
        elif kind == "edge":
            searches.setdefault(int(fields[0]), Search()).edges.append((fields[2], fields[3] == "1"))
        elif kind == "done":
            search = searches.setdefault(int(fields[0]), Search())
            search.clocks, search.word, search.error_lsb = int(fields[1]), fields[2], float(fields[3])
        elif kind == "timeout":
            searches.setdefault(int(fields[0]), Search())
    return Run([searches[number] for number in sorted(searches)], starts)
