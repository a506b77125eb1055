# haultrim

haultrim sizes, draws and checks the comparator and trim loop that cancel a sensor readout's offset at power-up. The loop follows the offset calibration scheme of "Offset and gain calibration circuit for MIM-ISFET devices" (Sect. 5.1 and Sect. 6). A 3-bit PMOS M-2M divider with a sign circuit trims the readout current, a clocked comparator compares the result with a target, and a 4-bit counter searches for the trim word. One design is carried through SKY130 and SG13G2.

The first cell through the whole flow is ht_comparator on SKY130, a double-tail comparator with an SR latch and output buffer. Its sizes are in `sizing/sky130/ht_comparator.toml`, and the hand calculation behind them, its layout and its signed-off figures in `doc/comparator.md`. The SG13G2 comparator (`sizing/sg13g2/ht_comparator.toml`) was sized by `haultrim size` and has been simulated on its schematic only. ht_dac, the divider with its sign circuit, bus amplifier and bias, is drawn on SKY130 as well, and `doc/dac.md` holds its circuit, layout and figures on the extracted netlist. ht_trim, the central block, joins the two leaves. It has a netlist on both kits and a SKY130 layout made of the two leaf layouts, described in `doc/trim.md`. The trim counter (`rtl/trim_counter.v`) and the Python loop model are described, with their tests, in `doc/loop.md`. The review of the plan is kept in `doc/design_review.rst` and the CI time budget in `doc/budget.md`.

## Setup

haultrim needs Python 3.11 or newer. These tools must be on PATH: ngspice, Magic, Netgen, KLayout, Icarus Verilog, Verilator, and `signoff`, the sign-off command, which runs DRC, LVS, extraction and our testbenches on the extracted netlists at every corner of the specification. `PDK_ROOT` must name the folder that holds sky130A and ihp-sg13g2. `haultrim characterise`, `matching` and `layout`, which run ngspice or Magic on the kits' files, stop with an error when it is unset, and so do the `make` targets that call them. `haultrim netlist`, `size`, `guardring` and `loop` read no file of the kits and run without it.

`make` installs the package with pip into whichever interpreter `python3` names, which may be the system's own. To keep it apart, create a virtual environment and give its interpreter to every make target:

```
python3 -m venv .venv
PYTHON=.venv/bin/python make
PYTHON=.venv/bin/python make test
```

## Commands

```
make        # install the package, then build tables, matching, netlists, layouts and the co-simulated counter into build/
make test   # run the tests (needs make first)
```

`make` installs the Python package with the dependencies that `pyproject.toml` lists (numpy, scipy, spicelib, pytest, klayout and matplotlib, from PyPI) and writes the files below. The times were measured on two cores. The run times of `make test`, of the sizers and of one bench run by hand, on one core, are given in the CI budget note, section One core.

| Target | Files | Time |
|---|---|---|
| tables | build/tables/KIT/DEVICE_CORNER.npz, gm/ID tables of four devices at three corners | 15 s |
| matching | build/matching/KIT.json, A_VT and A_beta from 200 pairs a geometry | 40 s |
| netlists | build/netlists/KIT/CELL.spice for every sizing record and for ht_trim, equal to the committed `netlists/` copies | 1 s |
| layout | build/layout/KIT/CELL.tcl, .mag and .gds of every cell and of ht_trim for every kit with a layout generator (SKY130 today) | 4 s |
| cosim | build/cosim/trim_counter.so, the counter for ngspice's d_cosim, built by Verilator through ngspice's vlnggen script | 9 s |

`haultrim size comparator --kit KIT` sizes ht_comparator from equations on the tables and the matching coefficients, and writes the record, with a report of its predicted offset, delay and supply rejection at every corner, to `build/size/KIT/`. With `--predict RECORD` it predicts a given record instead. `haultrim size compare REPORT VALUES` holds a report against the `spec/values.csv` of a `signoff sim` run. The model and its checks against ngspice are in `doc/sizing.md`.

`haultrim size dac --kit KIT` sizes ht_dac the same way, with `--predict RECORD` for a given record, and reports the predicted step, full scale, bus levels and DNL of the mismatch samples. It also reports the bus amplifier's offset, gap between the buses, headroom, phase margin and recovery from its rail. The committed records `sizing/KIT/ht_dac.toml` are its output on both kits. Its model, its checks against ngspice and the records are in `doc/sizing.md` (Divider sizing).

`haultrim handcheck` holds the tt tables of every kit against a square-law and weak-inversion hand calculation on a direct `.op` (Device characterisation, "Hand check of the tables"), and exits with 1 when a figure leaves its band.

`haultrim characterise --plots` redraws `doc/plots` from the tt tables. `haultrim --help` lists the other commands, and each `--kit` option lists the kits it knows.

`haultrim loop 3.3` prints the trim search clock by clock from the loop model, for a sensor offset of 3.3 steps above the target. `--transfer FILE` replaces the ideal divider by a table of the current of each word, and `--comparator-offset-mv` sets the comparator's trip point.

`haultrim loopcheck signoff/trim_sky130.toml build/signoff/trim_sky130/spec/loop` holds the runs of a loop bench folder word for word against the model. The folder must hold exactly one run for each target and corner of the configuration's loop rows. The command exits with 1 when a run disagrees, and with 2 when a run is missing, a run is not one of the rows' (another target or another corner), or a run can't be read.

With `--bench loop_edge --transfers build/signoff/trim_sky130/spec/dac --trips build/signoff/trim_sky130/spec/values.csv` it holds the edge rows' runs against the model on each corner's measured divider and comparator trip point, error_lsb included (Trim counter and loop model, "The model at the edges"). `--bench loop_ripple` with the same options does so for the ripple row's runs; the model has no supply, so they agree only where the ripple moves no decision, and `make predictions` runs it on the ripple runs of both kits.

`haultrim guardring build/layout/sky130/ht_comparator.gds` checks the substrate guard ring of the comparator. It exits with 0 when the ring is closed and contacted on every side around every gate, 1 when it is not, and 2 when the file or cell can't be read. The cell is ht_comparator unless `--cell` names another, so the divider is checked by `haultrim guardring build/layout/sky130/ht_dac.gds --cell ht_dac`.

## Sign-off

Sign-off is run from the repository root, after `make`:

```
signoff run signoff/trim_sky130.toml      # DRC, LVS, extraction, every row, the faults
signoff run signoff/trim_sky130_rc.toml   # systematic offset with wire resistance extracted
signoff run signoff/trim_sg13g2.toml      # SG13G2 rows on the schematic, until its layout exists
make predictions                          # the sizer's offset sigma and delay against the runs above
```

`make predictions` reads the offset and loop runs of the last `signoff run` of both main configurations, so those runs must come first. SKY130 is held against its extracted netlist with the layout's wiring in the prediction, and SG13G2 against its schematic. It fails when a predicted offset sigma or delay lies outside a factor of two of the simulation, or when a loop run disagrees with the loop model.

`.ci/run` is the CI script. It installs the package, stops if ngspice, Magic, Netgen, KLayout or `signoff` is missing, runs `make` and `make test`, the three `signoff run` configurations above and `make predictions`, and prints the time of each step and then `signoff/pending`. It stops after `make` if that fails, and otherwise exits with 1 when any step failed.

Only a run whose last line is SIGNOFF PASS is signed off. What is not met yet is listed, with its reason, in `signoff/pending`, which CI prints. Each run writes its reports to `build/signoff/NAME/`, with `report.json`, and each bench run's deck and log under `spec/BENCH/CORNER/`. The whole of CI took 38 minutes on two cores in its last measured run, most of it in the sign-off benches of both kits (see `doc/budget.md`).

One bench can be run by hand on the extracted netlist, for example at the slow corner:

```
signoff sim signoff/trim_sky130.toml offset --corner ss
signoff sim signoff/trim_sky130.toml offset --corner ss --seed 7301 --samples 5
```

`--schematic` runs it on the schematic netlist instead, and `--at cm_follows=1` or `--at probe_window_ns=60` changes a parameter of the offset bench. Without `--samples`, a bench runs once without mismatch and once for each of the 40 mismatch samples that its rows ask for, at every corner given, so the first command above makes 41 runs. `--samples 0` makes only the run without mismatch. `signoff sim` prints every figure and row. It writes `spec/table.md`, `spec/values.csv` and each run's deck and log to `build/signoff/CONFIG.sim.BENCH/` (for example `build/signoff/trim_sky130.sim.offset/`), or to the folder that `--out` names, with one folder a run under `spec/BENCH/` (`tt` for the run without mismatch at tt, `tt_sample_7` for its seventh sample).

## Licence

haultrim is released under the Apache License 2.0, the licence of both kits. Its text is in `LICENSE`.
