# CI budget

CI must finish within 60 minutes on 2 cores, and we plan for 45. The stage times below were measured by the CI run named under each table, pinned to two cores with `taskset -c 0,1`.

## Step 1: ht_comparator on SKY130

| Stage | Runs | Measured on 2 cores | Planned |
|---|---|---|---|
| setup and build (netlist, layout) | 1 | 7 s | 4 min |
| pytest | 36 tests | 3 s | 4 min |
| signoff run: drc, lvs, pex, lock, rebuilt | 1 cell | 6 s | 4 min |
| signoff run: offset bench on the extracted netlist | 123 | 1050 s | 8 min |
| signoff run: fault skewed_input_pair | 3 | 31 s | 5 min |
| total, whole `.ci/run` | | 18 min 13 s | 25 min |

The offset bench is over its plan of 8 minutes. A run takes about 11 s on one core, most of it in 64 to 100 transients of 6 ns on the extracted netlist (model loading is well under a second). The decision window had to grow from 2.5 to 6 ns after the edge, because the extracted comparator at ss decides 4.2 ns after the clock edge at 10 mV overdrive, and longer still near its trip point. The search transients run with a 20 ps maximum step, which left the trip points without mismatch unchanged at tt and ff and moved the one at ss by one search step. The remaining levers are the ones the plan names, in its order.

Measured by `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a fresh clone of the commit that added these notes, while other simulations shared the machine, so the signoff stages ran slower than the 11 min 49 s of an earlier run on a quieter machine (spec 687 s, faults 22 s, drc 4 s, lvs and pex 1 s each).

## Step 2: tables and matching

| Stage | Runs | Measured on 2 cores | Planned |
|---|---|---|---|
| gm/ID tables, both kits (`make tables`) | 12 | 45 s | |
| pair matching, both kits (`make matching`) | 20 | 1 min 52 s | |
| pytest, all tests of steps 1 and 2 | 96 tests | 35 s | 4 min |

The tables and matching times were measured alone with `time taskset -c 0,1 make tables` and `make matching`, the matching one with other jobs on the machine, so it is an upper figure.

Whole `.ci/run` with both steps: `make` 87 s, `make test` 35 s, `signoff run` 848 s (spec 820 s, faults 28 s), 16 min 12 s in all. Measured by `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a fresh clone of the commit that added the tables and matching, on an otherwise quiet machine.
