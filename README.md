# haultrim

haultrim sizes, draws and checks the comparator and trim loop that cancel a sensor readout's offset at power-up. The loop follows the offset calibration scheme of "Offset and gain calibration circuit for MIM-ISFET devices" (Sect. 5.1 and Sect. 6): a 3-bit PMOS M-2M divider with a sign circuit trims the readout current, a clocked comparator compares the result with a target, and a 4-bit counter searches for the trim word. One design is carried through SKY130 and SG13G2.

The first cell through the whole flow is ht_comparator on SKY130, a double-tail comparator with an SR latch and output buffer. Its sizes are in `sizing/sky130/ht_comparator.toml`, and the hand calculation behind them, its layout and its signed-off figures in `doc/comparator.md`. The review of the plan is kept in `doc/design_review.rst` and the CI time budget in `doc/budget.md`.

## Commands

```
make        # install the package, build every netlist and layout into build/
make test   # run the tests
```

`make` installs the Python package (numpy, scipy, spicelib, pytest, klayout and matplotlib come from PyPI) and writes:

| File | What |
|---|---|
| build/netlists/sky130/ht_comparator.spice | schematic netlist, equal to the committed `netlists/sky130/` copy |
| build/layout/ht_comparator.tcl | Magic script that calls the kit's device generators |
| build/layout/ht_comparator.mag, .gds | the layout |

`haultrim guardring build/layout/ht_comparator.gds` checks the substrate guard ring of the comparator.

## Tools

These must be on PATH: ngspice, Magic, Netgen, KLayout, Icarus Verilog, Verilator, and `signoff`, the sign-off command, which runs DRC, LVS, extraction and our testbenches on the extracted netlists at every corner of the specification. `PDK_ROOT` must hold sky130A and ihp-sg13g2.

Sign-off is run as `signoff run signoff/trim_sky130.toml`. Only a run whose last line is SIGNOFF PASS is signed off. What is not met yet is listed, with its reason, in `signoff/pending`, which CI prints.
