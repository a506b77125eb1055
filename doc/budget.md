# CI budget

CI must finish within 60 minutes on 2 cores, and we plan for 45. The stage times below were measured by the CI run named under each table, pinned to two cores with `taskset -c 0,1`.

## Step 1: ht_comparator on SKY130

| Stage | Runs | Measured on 2 cores | Planned |
|---|---|---|---|
| setup and build (netlist, layout) | 1 | STAGE_MAKE | 4 min |
| pytest | 37 tests | STAGE_TEST | 4 min |
| signoff run: drc, lvs, pex, lock, rebuilt | 1 cell | about 7 s | 4 min |
| signoff run: offset bench on the extracted netlist | 123 | 687 s | 8 min |
| signoff run: fault skewed_input_pair | 3 | 22 s | 5 min |
| total | | STAGE_TOTAL | 25 min |

The offset bench is over its plan of 8 minutes. A run takes about 11 s on one core, most of it in 64 to 100 transients of 6 ns on the extracted netlist (model loading is well under a second). The decision window had to grow from 2.5 to 6 ns after the edge, because the extracted comparator at ss decides 4.2 ns after the clock edge at 10 mV overdrive, and longer still near its trip point. The search transients run with a 20 ps maximum step, which left the trip points unchanged. The remaining levers are the ones the plan names, in its order.

Measured by: STAGE_RUN
