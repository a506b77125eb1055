# CI budget

CI must finish within 60 minutes on 2 cores, and we plan for 45. Every time below was measured pinned to two cores with `taskset`, except those under One core. Other notes point here rather than give run times of their own.

## Whole CI

Measured by `HOME=$(mktemp -d) CI=true taskset -c 6,7 bash .ci/run` on a fresh clone of commit a10e5d0 (ht_dac, ht_trim, the counter and the loop bench), while other tests and builds ran on two of the machine's other cores at times. The run of commit 1a091c7 (the comparator alone) is given beside it, measured the same way under heavier load on the other cores.

| Stage | Runs | a10e5d0 | 1a091c7 | Planned |
|---|---|---|---|---|
| `make`: install, tables, matching, netlists, layouts, the co-simulated counter | 12 + 20 ngspice, 3 Magic, 1 Verilator | 73 s | 45 s | 4 min |
| `make test` | 390 tests | 235 s | 80 s | 4 min |
| SKY130 `signoff run`: drc, lvs, pex, lock, rebuilt | 3 cells | 28 s | 5 s | 4 min |
| the same: offset, kickback, dac, dac_settle and loop benches on the extracted netlists | 123 + 3 + 123 + 3 + 15 | 1354 s | 995 s | 17 min |
| the same: faults skewed_input_pair, half_2m_width, sign_mirror_size, small_miller_cap, counter_ignores_flip | 3 + 3 + 3 + 3 + 15 | 228 s | 38 s | 5 min |
| SKY130 resistance configuration: extraction and the trip-only deck | 3 | 182 s | 197 s | 4 min |
| SG13G2 `signoff run`: the same benches on the schematic | 123 + 3 + 123 + 3 + 15 | 649 s | 425 s | 12 min |
| the same: the five faults | 27 | 183 s | 16 s | 3 min |
| `make predictions`: SKY130 offset bench on the schematic, and both comparisons | 123 | 198 s | 227 s | |
| total | | 51 min 50 s | 33 min 57 s | 45 min |

The run is green and ends within the 60 minutes that CI allows, but 7 minutes over the plan of 45. Within the tests, the divider sizer's searches take about 60 s (`tests/test_size_dac.py`) and the loop co-simulation about 50 s (`tests/test_loop_cosim.py`, seven loop bench runs on two cores). The dac bench was also tried with ht_dac in the resistance configuration, where one corner's 16 operating points took 5 to 10 minutes on one core and the stage grew from 197 to 510 s, so it was left out (`doc/dac.md`).

A kickback run makes three trip searches of about 12 transients each and took 6 s on the extracted netlist on its own, so nearly all of each spec stage is the offset bench. Within the tests, `tests/test_offset_bench.py` runs the offset bench three times on schematic copies through `signoff sim` and takes about 30 s. The SG13G2 prediction reads the figures of its sign-off run rather than simulating the schematic again.

The tables and matching were measured alone in a worktree after removing their outputs: `make tables` took 11 to 15 s and `make matching` 39 s.

The steps still to come add the dac5 benches and the SG13G2 layout, which moves the SG13G2 rows onto an extracted netlist. The run above is already over the plan of 45 minutes, so the levers below are pulled, in their order, before either lands.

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
| `python3 -m haultrim.cli size dac --kit sky130` | | 20 s |
| `python3 -m haultrim.cli size dac --kit sg13g2`, which exits with 1 because no cg_dump meets the damp floor | | 48 s |
| `signoff sim signoff/trim_sky130.toml kickback --corner tt` | 1 | 13 s |
| `signoff sim signoff/trim_sky130.toml offset --corner tt --samples 0` | 1 | 22 s |
| `signoff sim signoff/trim_sky130.toml dac --schematic --corner tt` | 41 | 64 s |

The sizers wrote to a scratch folder through `--out`. A bench run by hand without `--samples` makes the run without mismatch and the 40 samples of its rows at each corner, so the offset bench at one corner makes 41 runs of the length given under Offset bench.

## Offset bench

A run takes about 11 s on one core, most of it in 60 to 90 transients of 6 ns on the extracted netlist. Since its decision was moved to the latch outputs, a probe counts once v(outp) and v(outn) are VDD/8 apart, and the few probes still undecided after 6 ns are run again with a 24 ns window. In the CI run above, 82 of 123 runs needed no rerun and the others needed 2 to 9.

| Run (seed 7301, ss, nominal and samples 1 to 5, 6 runs) | Measured |
|---|---|
| earlier bench, decision read from `out` at 6 ns | 42.5 s |
| present bench | 40.7 s |
| present bench with a 16 ns window (`--at window_ns=16`) | 67.1 s |

The resistance configuration extracts ht_comparator in about 3 s and runs a 12-transient trip search at each corner. One such run at ss took 39 s through `signoff sim`.

## Levers

If a later step pushes CI past its plan, these are pulled in this order until a measured run fits:

- a decision window set from the run's own delay at 10 mV, measured first, since the rerun in the long window catches every probe that it leaves undecided;
- a ripple resolution of 50 uV in place of 20 uV, keeping 20 uV for the trip point and psrr;
- searches that converge in fewer steps, with secant steps from the first bracket;
- fewer transients per ripple timing.

Samples, corners, rows and ripple timings are never reduced.
