# CI budget

CI must finish within 60 minutes on 2 cores, and we plan for 45. Every time below was measured pinned to two cores with `taskset`, except those under One core. Other notes point here rather than give run times of their own.

## Whole CI

Each column is one run of `HOME=$(mktemp -d) CI=true taskset -c CORES bash .ci/run` on a fresh clone with `../shared` copied beside it. Commit 8589e43 is the tree before the changes for CI time (below), 61683e1 has the probes stopped at the decision, the later rising steps and the SKY130 predictions read from the sign-off run, and 64bc298 has all of them. The first two ran side by side (8589e43 on cores 0 and 1, 61683e1 on cores 6 and 7) while other simulations used two to four of the machine's other cores, so they compare directly. 64bc298 ran on cores 6 and 7 with lighter load on the other cores, about half of the time beside the end of the 8589e43 run. On this machine the tree of 8589e43 took 80 min 42 s, where the same stages of commit a10e5d0 had taken 51 min 50 s at the last measurement, so the machine was about 1.5 times slower than then.

| Stage | Runs | 8589e43 | 61683e1 | 64bc298 | Planned |
|---|---|---|---|---|---|
| `make`: install, tables, matching, netlists, layouts, the co-simulated counter | 12 + 20 ngspice, 3 Magic, 1 Verilator | 102 s | 97 s | 92 s | 4 min |
| `make test` | 469 tests, 487 after | 423 s | 444 s | 345 s | 6 min |
| SKY130 `signoff run`: drc, lvs, pex, lock, rebuilt | 3 cells | 68 s | 24 s | 28 s | 1 min |
| the same: offset, kickback, dac, dac_settle and loop benches on the extracted netlists | 123 + 3 + 123 + 3 + 15 | 2213 s | 1394 s | 895 s | 15 min |
| the same: faults skewed_input_pair, half_2m_width, sign_mirror_size, small_miller_cap, counter_ignores_flip | 3 + 3 + 3 + 3 + 15 | 369 s | 382 s | 301 s | 5 min |
| SKY130 resistance configuration: extraction and the trip-only deck | 3 | 195 s | 107 s | 54 s | 2 min |
| SG13G2 `signoff run`: the same benches on the schematic | 123 + 3 + 123 + 3 + 15 | 963 s | 621 s | 408 s | 8 min |
| the same: the five faults | 27 | 275 s | 217 s | 192 s | 3 min |
| `make predictions` | 123 offset runs before, none after | 295 s | 7 s | 6 s | 1 min |
| total | | 80 min 42 s | 54 min 37 s | 38 min 21 s | 45 min |

All three runs were green: trim_sky130 and trim_sky130-rc ended SIGNOFF PASS, trim_sg13g2 SIGNOFF OPEN with only listed rows open, and `make predictions` within a factor of two at every corner.

In the run of 64bc298 the SKY130 spec stage spent, summed over its runs, 1097 s in the offset bench (8.9 s a run), 361 s in the dac bench, 252 s in the loop bench, 43 s in dac_settle and 12 s in kickback. In `python3 -m pytest -q --durations=30` on cores 2 and 3 (commit 7334b55 with the later test changes in the working tree), most of the test time went to the divider sizer's searches (`tests/test_size_dac.py`, about 170 s) and the comparator sizer (`tests/test_size.py`, about 60 s). The offset bench tests now take about 40 s and the loop bench beyond the range about 25 s.

The steps still to come add the dac5 benches, the SG13G2 layout with its resistance configuration and the Verilog-A comparison. The loop edge rows, costed with them, have landed (below).

## With the loop edge rows

The edge rows add 15 loop bench runs to each kit's sign-off run (loop_edge, 12 runs, and loop_ripple, 3), and `make predictions` holds the 24 edge runs against the loop model. Both columns below are runs of `HOME=$(mktemp -d) CI=true taskset -c CORES bash .ci/run` on a fresh clone, on 24 and 25 December 2026. 33186ca is the tree with the edge rows. a38410e is the tree that the review after the CI levers (design review, rows X1 to X5) timed at 23 min 03 s on its own machine, and differs from 64bc298 above only in docs and one moved import. This machine was much slower on these days: a38410e, which took 37 min 27 s here the same way before it landed, took 66 min 26 s. 33186ca ran on cores 6 and 7, alone for its first 32 minutes, and a38410e started then on cores 4 and 5, so the two ran side by side for about 46 minutes.

| Stage | Runs, 33186ca | a38410e | 33186ca |
|---|---|---|---|
| `make` | 12 + 20 ngspice, 3 Magic, 1 Verilator | 164 s | 116 s |
| `make test` | 552 tests (487 in a38410e) | 616 s | 607 s |
| SKY130 `signoff run`: drc, lvs, pex, lock, rebuilt | 3 cells | 71 s | 61 s |
| the same: benches on the extracted netlists | 123 + 3 + 123 + 3 + 15, and 15 edge runs | 1412 s | 1836 s |
| the same: the five faults | 27 | 597 s | 588 s |
| SKY130 resistance configuration | 3 | 83 s | 92 s |
| SG13G2 `signoff run`: the benches on the schematic | 123 + 3 + 123 + 3 + 15, and 15 edge runs | 703 s | 923 s |
| the same: the five faults | 27 | 383 s | 423 s |
| `make predictions` | no simulation | 12 s | 13 s |
| total | | 66 min 26 s | 77 min 03 s |

Both runs exited 0. In the run of 33186ca, trim_sky130 ended SIGNOFF OPEN with only loop_edge_ripple open, trim_sky130-rc SIGNOFF PASS and trim_sg13g2 SIGNOFF OPEN, each open row listed in `signoff/pending`. `make predictions` found every ratio within a factor of two, all 30 locked loop runs word for word, and all 24 edge runs word for word with error_lsb within 0.01 LSB of the model's. Its edge figures are those of the table in `doc/loop.md` (Edges of the search) to the last digit given there.

From the times between each run's deck and its log, the edge runs took 531 s of the SKY130 spec stage's 3632 s of run time, about 35 s a run like the locked loop runs, and 358 s of SG13G2's 1823 s, about 24 s a run. The two workers of a stage halve that in wall time, about 4 and 3 minutes. The tree of 33186ca took 1.16 times as long as that of a38410e on the same days. At the speed of this machine's earlier run of a38410e, 37 min 27 s, that is 43 min 26 s, inside the 45 minutes planned. Measured on these slow days it is 77 min, over the 55 minutes at which a step may land, and over the 60 minutes allowed. The project's CI took 19 min 48 s on a38410e at its landing, so the hosts that run CI were then about 1.9 times as fast as this machine. The steps still to come must each measure themselves against the run of a38410e on the same day, and the levers below that were not pulled are left for them.

After a restart of this machine, the tree of 94d3e8e, which differs from 33186ca only in docs and the reasons in `signoff/pending`, ran the same way alone on cores 6 and 7, started at 02:15 on 25 December 2026. It exited 0 in 43 min 09 s, under the 55 minutes at which a step may land and within the 45 planned. Its results were those of the run of 33186ca above: trim_sky130 SIGNOFF OPEN with only loop_edge_ripple open (1.0569 to 1.0911 LSB), trim_sky130-rc SIGNOFF PASS, trim_sg13g2 SIGNOFF OPEN with 19 of 41 spec items passed and each open row listed in `signoff/pending`, and `make predictions` with every ratio within a factor of two and all 54 loop and edge runs word for word. a38410e was not run again on this day, so the machine's speed against the slow days is known only from this tree's stages:

| Stage | 94d3e8e, 25 December after the restart |
|---|---|
| `make` | 87 s |
| `make test` | 374 s (552 passed) |
| SKY130 `signoff run`: drc, lvs, pex, lock, rebuilt | 8, 7 and 7 s as reported, inside the stage's 1219 s, which the two rows below fill |
| the same: benches on the extracted netlists | 924 s |
| the same: the five faults | 295 s |
| SKY130 resistance configuration | 77 s |
| SG13G2 `signoff run`: the benches on the schematic | 588 s |
| the same: the five faults | 219 s |
| `make predictions` | 7 s |
| total | 43 min 09 s |


## With the filtered rail and the 1 ns loop step

The tree of 607d64b adds the divider's filtered rail, the comparator's keepers, a 1 TOhm shunt and a 1 ns largest step in the loop bench, and ten stop cases with three planted copies in `make test` (`doc/loop.md`, Runs that stop). `HOME=$(mktemp -d) CI=true taskset -c 6,7 bash .ci/run` on a fresh clone of it, alone on cores 6 and 7 and started at 06:39 on 25 December 2026, exited 0 in 48 min 10 s, under the 55 minutes at which a step may land but over the 45 planned. trim_sky130 ended SIGNOFF OPEN with only loop_edge_ripple open, trim_sky130-rc SIGNOFF PASS and trim_sg13g2 SIGNOFF OPEN with 20 of 41 spec items passed, each open row listed in `signoff/pending`, and `make predictions` found every ratio within a factor of two (0.80 to 1.15) and all 57 loop, edge and SG13G2 ripple runs in agreement with the model.

| Stage | 94d3e8e | 607d64b |
|---|---|---|
| `make` | 87 s | 92 s |
| `make test` | 374 s (552 passed) | 427 s (573 passed, 2 expected failures) |
| SKY130 `signoff run`, whole | 1219 s | 1355 s (spec 986 s, faults 369 s) |
| SKY130 resistance configuration | 77 s | 60 s |
| SG13G2 `signoff run`, whole | 807 s | 943 s (spec 638 s, faults 304 s) |
| `make predictions` | 7 s | 6 s |
| total | 43 min 09 s | 48 min 10 s |

The 5 minutes more come from the loop bench's 1 ns step, which made one SG13G2 run take 18 s against 15 s, in every loop run of both kits' sign-off runs and of their loop fault, and from the stop tests, whose ten cases and three planted copies run 13 SG13G2 loop transients. The next step has about 7 minutes left under 55.

## With the bias from Iref, the symmetric comparator and the sized divider

The tree of e4723d7 adds the divider's bias from Iref, the replica bias of vcas, the resized bus amplifier and the four times larger SKY130 ladder unit (`doc/dac.md`), the configurations of the capacitor corners, which CI does not run, and loop stop tests that start all their runs at once (`tests/test_loop_stops.py`). 6c80107 adds the symmetric comparator layout (`doc/comparator.md`, Layout), the divider records written by `haultrim size dac` and their layout, the loop bench's bridge at one threshold (`doc/loop.md`, Runs that stop) and their tests; the tree of 1ded309, with the symmetric comparator alone, was timed but its log was lost in a restart. Both columns are runs of `HOME=$(mktemp -d) CI=true taskset -c 6,7 bash .ci/run` on a fresh clone, on 25 December 2026, after the machine had been restarted. e4723d7 ran while builds, tests and sign-off runs of the next change used cores 0 to 4 for most of its length; 6c80107 ran while a `pytest --durations` run of the same tree used cores 0 and 1 during its `make test` and the start of the SKY130 sign-off, and while the sizer and its tests ran on cores 0 to 3 for about ten minutes. 6c80107 passed within the 55 minutes that a step may measure but over the 45 that CI is planned for, and the overrun stands in `signoff/pending` as `haultrim:ci-time`. Its SKY130 spec stage grew from 685 to 1017 s and its `make test` from 260 to 641 s. Of `make test`, the sizer's tests take about 300 s, each search of cg_dump holding every candidate at every corner, and the loop stop tests about 170 s with twelve cases and five planted copies. The next tree holds damp at -0, which depends on cg_dump alone, before the buses, which cuts `haultrim size dac` from 33 to 20 s on SKY130 and from 30 to 15 s on SG13G2 (One core, below); which of the benches made the spec stage grow was not measured bench by bench against e4723d7.

| Stage | 607d64b | e4723d7 | 6c80107 | 969706a | 45d71ea | 7535e90 |
|---|---|---|---|---|---|---|
| `make` | 92 s | 47 s | 74 s | 69 s | 72 s | 90 s |
| `make test` | 427 s (573 passed, 2 expected failures) | 260 s (600 passed, 3 expected failures) | 641 s (654 passed, 6 expected failures) | 430 s | 474 s (697 passed, 7 expected failures) | 499 s (721 passed, 7 expected failures) |
| SKY130 `signoff run`, whole | 1355 s (spec 986 s, faults 369 s) | 993 s (spec 685 s, faults 307 s) | 1491 s (spec 1017 s, faults 473 s) | 1565 s | 1431 s (spec 1012 s, faults 419 s) | 1709 s (spec 1152 s, faults 556 s) |
| SKY130 resistance configuration | 60 s | 52 s | 85 s | 100 s | 66 s | 73 s |
| SG13G2 `signoff run`, whole | 943 s (spec 638 s, faults 304 s) | 785 s (spec 532 s, faults 253 s) | 927 s (spec 608 s, faults 318 s) | 1201 s | 901 s (spec 611 s, faults 289 s) | 975 s (spec 662 s, faults 312 s) |
| `make predictions` | 6 s | 5 s | 6 s | 9 s | 6 s | 7 s |
| total | 48 min 10 s | 35 min 54 s | 53 min 50 s | 56 min 30 s | 49 min 15 s | 56 min 0 s |

969706a, the tree that holds damp at -0 first, ran on 25 December 2026 after a second restart, while the schematic and sign-off runs of the next change (the sized bus amplifier) used cores 0 to 5 for all of its length: 56 min 30 s, over the 55 minutes that a step may measure, and its log gives no stage finer than the table's. A run that shares the machine so fully does not measure the tree. 45d71ea, which sizes the bus amplifier, ran with nothing else on the machine: 49 min 15 s, within the 55 minutes a step may measure and over the 45 planned (`haultrim:ci-time`). Its `make test` gained the amplifier's tests, a thirteenth loop stop case and a sixth planted copy.

7535e90 sets the SKY130 ladder unit at four fingers of 9/1 um and the feed at 0.96 of Iref (`doc/dac.md`, The ladder's division), and ran alone on the machine on 26 December 2026: 56 min 0 s, over the 55 minutes that a step may measure and the 45 planned (`haultrim:ci-time`). Against 45d71ea the SKY130 sign-off grew by 278 s, 140 s in spec and 137 s in faults, where the fault counter_ignores_flip's 15 loop runs took 518 s of the stage's 556 s. The extracted ladder now has twice the fingers, 60 against 30; that this is what slowed the extracted runs is inferred, not measured. The SG13G2 stage, whose netlists did not change, took 74 s more and `make test` 25 s more, so part of the difference is the machine's.

607d64b was timed before the restart, and no tree was timed both before and after it, so how much of the difference comes from the trees and how much from the machine was not measured. Of the trees' part, the loop stop tests went from about 300 s to 175 s on two cores in a worktree (`python3 -m pytest -q tests/test_loop_stops.py`). A step that lands after this one should be timed against the last column.

## What was changed

Samples, corners, rows, seeds and ripple timings are the same as before. Every change was measured alone first.

- **Probes stop at the decision.** A probe's transient used to run for the whole 6 ns window, and once more for 24 ns when the latch had not decided. It is now one transient that ngspice's `stop when` ends as soon as the latch outputs are VDD/8 apart. The verdicts are the same, so every figure is the same to the last digit. On the extracted cell at ss, the nominal run and samples 1 to 4 of the default draw took 142 s before and 66 s after (`signoff sim signoff/trim_sky130.toml offset --corner ss --samples 4`, extraction included, one after the other on the same two cores).
- **Later rising supply steps start from the step before.** A rising step at 2 ns after the clock edge and later was first probed at a guess from the DC shifts, about 0.3 mV off at ss, and took 9 probes. It now starts at the shift of the rising step before it and takes 2 or 3. The runs of the default draw at ss went from 57 to 89 transients to 56 to 66, and ripple_error_mv moved by at most 0.014 mV, under one search step.
- **Larger maximum time steps.** Probes use 40 ps in place of 20 ps and delay transients 20 ps in place of 10 ps. The same five runs at ss kept every search figure to the last digit, and the delays moved by less than 0.4 ps, in 30 s against 50 s. At tt and ff, six runs kept every figure but two ripple errors, which moved by about 10 uV, within a search step (`doc/comparator.md`, The offset bench).
- **make predictions reads the sign-off runs.** SKY130 is predicted with the layout's wiring and held against the extracted offset bench of `signoff run signoff/trim_sky130.toml`, in place of a second run of the offset bench on the schematic (123 runs). The loop model is held against every locked loop run of both sign-off runs through `haultrim loopcheck`, so `tests/test_loop_cosim.py` simulates only the two targets beyond the range, in place of seven.

`tests/test_offset_bench.py` holds the nominal run and samples 1 and 2 of the sign-off draw at ss on the schematic within one search step of the figures of commit 8589e43. Against the run of 8589e43, the worst figure of every row of both configurations is the same but for these:

| Row | Configuration | 8589e43 | 64bc298 |
|---|---|---|---|
| ripple_error, ripple_error_late | trim_sky130 | 0.3520 mV at ss sample 6 | 0.3430 mV at ss sample 6 |
| delay | trim_sky130 | 5.44074 ns at ss sample 17 | 5.44096 ns at ss sample 17 |
| offset_sigma/schematic | trim_sg13g2 | 2.42324 mV at ss | 2.42389 mV at ss |
| delay/schematic | trim_sg13g2 | 1.46937 ns at ss sample 1 | 1.46922 ns at ss sample 1 |

## One core

These were measured pinned to one core (`taskset -c 3`) in a worktree, while other builds and tests ran on other cores of the machine. `make` and `make test` ran on the tree of commit 339c487, the others on that of commit b58ba3d.

| Command | Runs | Time |
|---|---|---|
| `make`, after the sources of every target had changed (tables, matching, netlists, layouts) | 12 + 20 ngspice, 3 Magic | 2 min 35 s |
| `make test` | 401 tests | 8 min 37 s |
| `python3 -m pytest -q tests/test_size_dac.py` | 91 tests | 198 s, and 166 s on the tree of 339c487 |
| `python3 -m pytest -q tests/test_size.py` | 45 tests | 52 s |
| `python3 -m haultrim.cli size comparator --kit sky130` | | 44 s |
| `python3 -m haultrim.cli size comparator --kit sg13g2` | | 25 s |
| `python3 -m haultrim.cli size dac --kit sky130`, on the tree that holds damp at -0 before the buses in the cg_dump step (`taskset -c 0`) | | 20 s, and 33 s on the tree of 6c80107 |
| `python3 -m haultrim.cli size dac --kit sg13g2`, on the same trees | | 15 s, and 30 s |
| `signoff sim signoff/trim_sky130.toml kickback --corner tt` | 1 | 13 s |
| `signoff sim signoff/trim_sky130.toml offset --corner tt --samples 0` | 1 | 22 s |
| `signoff sim signoff/trim_sky130.toml dac --schematic --corner tt` | 41 | 64 s |

The sizers wrote to a scratch folder through `--out`. A bench run by hand without `--samples` makes the run without mismatch and the 40 samples of its rows at each corner, so the offset bench at one corner makes 41 runs of the length given under Offset bench.

## Offset bench

A run on the extracted cell makes about 50 to 70 transients, 12 of them in the trip search, 2 for the delay and the rest in the 14 supply cases. Each probe costs the time that its latch takes to decide, about 3 ns of simulated time at tt and 4 to 8 ns at ss. The SKY130 models load in about 0.5 s a run (one run of `op` on the header of a tt sample), far less than the 3.9 to 4.6 s first measured through the combined library file, so nearly all of a run is transients. The two delay transients each simulate two decisions with a 10 ns reset phase between them.

The resistance configuration extracts ht_comparator in about 3 s and runs a 12-transient trip search at each corner.

## Levers

These were in the plan and are not pulled. If a later step pushes CI past its plan, they come next, in this order:

- a ripple resolution of 50 uV in place of 20 uV, keeping 20 uV for the trip point and psrr;
- searches that converge in fewer steps, with secant steps from the first bracket;
- fewer transients per ripple timing;
- a delay transient whose reset phase is a few nanoseconds rather than as long as its high phase.

The decision window set from the run's own delay, first on the list, is not needed since each probe stops at its decision. A 50 ps probe step was tried and not taken, because it moved one SG13G2 trip point by a search step and one ripple error by 22 uV. Samples, corners, rows and ripple timings are never reduced.
