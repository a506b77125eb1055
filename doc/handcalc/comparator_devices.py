#!/usr/bin/env python3
"""Operating points and pair mismatch behind the hand sizing of ht_comparator.

Run as python3 doc/handcalc/comparator_devices.py
"""

import re
import statistics
import subprocess
import tempfile
from pathlib import Path

from haultrim import kits, record

KIT = kits.get("sky130")
LIB = KIT.path() / KIT.library
NFET = KIT.model("n")
PAIRS = 100
SEED = 11
SIZES = record.load("sky130", "ht_comparator")


def size(role):
    device = SIZES[role]
    return f"W={device.total_width:g} L={device.l:g} nf={device.nf}"


def run(deck):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "deck.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=600)
    if done.returncode or "rror" in done.stdout:
        raise RuntimeError(f"ngspice failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\S+) = (\S+)$", done.stdout)}


# OPERATING POINTS AT TT
# With clk high the tail's gate is at VDD and its drain at the sources of the four input units, all
# with their gates at the common mode and their drains still near VDD, so the tail sits in triode.
def operating_points():
    units = "\n".join(f"xin{unit} mid cm tail 0 {NFET} {size('in_p')}" for unit in range(2 * SIZES["in_p"].units))
    found = run(f"""* tail and input units at the start of a decision
.lib {LIB} tt
.temp 27
vclk clk 0 1.8
vcm cm 0 0.9
vdrain mid 0 1.2
xtail tail clk 0 0 {NFET} {size('tail_pre')}
{units}
vgrl grl 0 0.9
xrl grl grl 0 0 {NFET} {size('reset_latch')}
.control
op
let xtail_id = @m.xtail.m{NFET}[id]
let xtail_vds = v(tail)
let xtail_vdsat = @m.xtail.m{NFET}[vdsat]
let xin_id = @m.xin0.m{NFET}[id]
let xin_gm = @m.xin0.m{NFET}[gm]
let xin_cgg = @m.xin0.m{NFET}[cgg]
let xin_vth = @m.xin0.m{NFET}[vth]
let xin_gm_id = xin_gm / xin_id
let xrl_vth = @m.xrl.m{NFET}[vth]
print xtail_id xtail_vds xtail_vdsat xin_id xin_gm xin_cgg xin_vth xin_gm_id xrl_vth
.endc
.end
""")
    return found


# INPUT PAIR MISMATCH AT TT
def pair_sigma():
    lines = ["* pair mismatch", f".lib {LIB} tt_mm", ".param mc_mm_switch=1", f".option seed={SEED}", ".temp 27",
             "vd d 0 0.9", "vg g 0 0.75"]
    for pair in range(PAIRS):
        for side in "ab":
            lines.append(f"v{side}{pair} d d{side}{pair} 0")
            lines += [f"x{side}{pair}_{unit} d{side}{pair} g 0 0 {NFET} {size('in_p')}"
                      for unit in range(SIZES["in_p"].units)]
    lines += [".control", "op"] + [f"print i(va{pair}) i(vb{pair})" for pair in range(PAIRS)]
    lines += [f"let gm = @m.xa0_0.m{NFET}[gm]", f"let id = @m.xa0_0.m{NFET}[id]", "print gm id", ".endc", ".end", ""]
    values = run("\n".join(lines))
    shares = [(values[f"i(va{pair})"] - values[f"i(vb{pair})"])
              / (0.5 * (values[f"i(va{pair})"] + values[f"i(vb{pair})"])) for pair in range(PAIRS)]
    gm_id = values["gm"] / values["id"]
    return statistics.pstdev(shares), gm_id


if __name__ == "__main__":
    for name, value in operating_points().items():
        print(f"{name} = {value:.4g}")
    sigma, gm_id = pair_sigma()
    print(f"pair sigma(dI/I) = {sigma:.4f} at gm/ID = {gm_id:.2f} 1/V, so sigma(dVGS) = {1e3 * sigma / gm_id:.2f} mV "
          f"({PAIRS} pairs, seed {SEED})")
