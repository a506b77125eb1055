#!/usr/bin/env python3
"""Operating points and pair mismatch behind the hand sizing of ht_comparator: python3 doc/handcalc/comparator_devices.py"""

import os
import re
import statistics
import subprocess
import tempfile
from pathlib import Path

LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
NFET = "sky130_fd_pr__nfet_01v8"
PAIRS = 100
SEED = 11


def run(deck):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "deck.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=600)
    if done.returncode or "rror" in done.stdout:
        raise RuntimeError(f"ngspice failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\S+) = (\S+)$", done.stdout)}


# OPERATING POINTS AT TT
def operating_points():
    deck = f"""* operating points
.lib {LIB} tt
.temp 27
vdd vdd 0 1.8
vmid mid 0 0.9
vin in 0 0.75
xin mid in 0 0 {NFET} W=8 L=0.7 nf=4
xtail mid vdd 0 0 {NFET} W=8 L=0.15 nf=4
xrl mid in 0 0 {NFET} W=2 L=0.5 nf=2
.control
op
"""
    for name in ("xin", "xtail", "xrl"):
        for quantity in ("id", "gm", "cgg", "vth"):
            deck += f"let {name}_{quantity} = @m.{name}.m{NFET}[{quantity}]\nprint {name}_{quantity}\n"
    return run(deck + ".endc\n.end\n")


# INPUT PAIR MISMATCH AT TT
def pair_sigma():
    lines = ["* pair mismatch", f".lib {LIB} tt_mm", ".param mc_mm_switch=1", f".option seed={SEED}", ".temp 27", "vd d 0 0.9", "vg g 0 0.75"]
    for pair in range(PAIRS):
        for side in "ab":
            lines.append(f"v{side}{pair} d d{side}{pair} 0")
            lines += [f"x{side}{pair}_{unit} d{side}{pair} g 0 0 {NFET} W=8 L=0.7 nf=4" for unit in range(2)]
    lines += [".control", "op"] + [f"print i(va{pair}) i(vb{pair})" for pair in range(PAIRS)]
    lines += [f"let gm = @m.xa0_0.m{NFET}[gm]", f"let id = @m.xa0_0.m{NFET}[id]", "print gm id", ".endc", ".end", ""]
    values = run("\n".join(lines))
    shares = [(values[f"i(va{pair})"] - values[f"i(vb{pair})"]) / (0.5 * (values[f"i(va{pair})"] + values[f"i(vb{pair})"])) for pair in range(PAIRS)]
    gm_id = values["gm"] / values["id"]
    return statistics.pstdev(shares), gm_id


if __name__ == "__main__":
    for name, value in operating_points().items():
        print(f"{name} = {value:.4g}")
    sigma, gm_id = pair_sigma()
    print(f"pair sigma(dI/I) = {sigma:.4f} at gm/ID = {gm_id:.2f} 1/V, so sigma(dVGS) = {1e3 * sigma / gm_id:.2f} mV ({PAIRS} pairs, seed {SEED})")
