# CI budget

CI must finish within 60 minutes on 2 cores, and we plan for 45. Every time below was measured pinned to two cores with `taskset`. Other notes point here rather than give run times of their own.

## Whole CI

Measured by `HOME=$(mktemp -d) CI=true taskset -c 6,7 bash .ci/run` on a fresh clone of commit 1a091c7, while other simulations used four of the machine's other cores. The run before it (commit eb9fe0f, the hand-sized SKY130 comparator) and the SKY130 stages of the step before that (commit 1271df7) are given beside it.

| Stage | Runs | Measured | eb9fe0f | 1271df7 | Planned |
|---|---|---|---|---|---|
| `make`: install, tables, matching, netlists, layout | 12 + 20 ngspice, 1 Magic | 45 s | 81 s | 63 s | 4 min |
| `make test` | 167 tests | 80 s | 69 s | 71 s | 4 min |
| SKY130 `signoff run`: drc, lvs, pex, lock, rebuilt | 1 cell | 5 s | 6 s | 7 s | 4 min |
| the same: offset and kickback benches on the extracted netlist | 123 + 3 | 995 s | 734 s | 728 s | 12 min |
| the same: fault skewed_input_pair | 3 | 38 s | 24 s | 22 s | 5 min |
| SKY130 resistance configuration: extraction and the trip-only deck | 3 | 197 s | 65 s | 69 s | 4 min |
| SG13G2 `signoff run`: offset and kickback benches on the schematic | 123 + 3 | 425 s | 518 s | | 8 min |
| the same: fault skewed_input_pair | 3 | 16 s | 20 s | | 3 min |
| `make predictions`: SKY130 offset bench on the schematic, and both comparisons | 123 | 227 s | 238 s | | |
| total | | 33 min 57 s | 29 min 17 s | 15 min 57 s | 45 min |

The SKY130 offset bench and the resistance configuration took longer than on eb9fe0f. The adopted SKY130 comparator (`doc/comparator.md`) has an input pair of four units of 5/0.75 um a side, against two of 4/0.7 um in the hand sizing, so its extracted netlists hold more devices and wiring. The two runs were not made under the same load on the machine's other cores, so how much of the difference each cause takes was not measured.

A kickback run makes three trip searches of about 12 transients each and took 6 s on the extracted netlist on its own, so nearly all of each spec stage is the offset bench. Within the tests, `tests/test_offset_bench.py` runs the offset bench three times on schematic copies through `signoff sim` and takes about 30 s. The SG13G2 prediction reads the figures of its sign-off run rather than simulating the schematic again.

The tables and matching were measured alone in a worktree after removing their outputs: `make tables` took 11 to 15 s and `make matching` 39 s.

The steps still to come add the divider, loop and dac5 benches of both kits and three more faults a kit. On this measure about 11 minutes remain within the plan of 45, so the levers below will be needed once the SG13G2 layout moves its rows onto an extracted netlist.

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
