# Trim counter and loop model

The trim word is searched by `rtl/trim_counter.v`, one always block on the falling edge of clk with an asynchronous active-low start. The comparator decides on the rising edge, so the divider and the transimpedance stage have half a period to settle after each word change before the next decision. At the first falling edge after start_n is released the counter loads the comparator's decision into b3 and clears b2..b0. It then counts the magnitude up by one at each falling edge while cmp still equals b3. done is asserted at the edge that sees cmp differ from b3, or at the edge after the word reaches X111, and the word then holds until start_n goes low again.

| Port | Direction | Meaning |
|---|---|---|
| clk | input | loop clock (1 MHz), falling edge active |
| start_n | input | asynchronous, low holds the word at 0000 and done low |
| cmp | input | comparator output, 1 when the target on inp is above Vout on inn |
| trim[3:0] | output | trim word b3..b0 |
| done | output | asserted once the word is final |

Because the transimpedance stage inverts (Vout = VDD/2 - R1 I into iout), b3 = cmp is the right sign. Vout below the target loads b3 = 1, which sinks the divided current from iout and raises Vout with every count. Vout above the target loads b3 = 0 and is walked down.

| State | Falling edge with | Word after the edge | done |
|---|---|---|---|
| start | start_n low (asynchronous) | 0000 | 0 |
| load | first edge after release | cmp, 000 | 0 |
| count | cmp equal to b3, magnitude below 7 | magnitude + 1 | 0 |
| stop | cmp different from b3, or magnitude 7 | held | 1 |
| done | any | held | 1 |

A search therefore takes its final magnitude plus two falling edges, and never more than 9: the load, seven counts and the edge that asserts done.

## Start pulse

start_n must be low over at least one rising edge of the running clock after the word has reached 0000, which a low time of one full period guarantees. The load edge takes whatever decision the comparator holds, and without a rising edge at 0000 that decision was made at the old word. A 50 ns pulse inside the high phase after a search that ended at 0100 with offset_lsb = 3.3 loads b3 = 1 from the held decision, the next decision flips against it, and the search stops at 1000 after 2 edges with the full 3.3 LSB left. A clock that idles high at power-up gives the same stale load, so the clock must run while start_n is low.

## Loop model

`haultrim/loop.py` runs the same search clock by clock. Its inputs are:

- the sensor offset (offset_lsb), the distance of Vout above the target at word 0000 in steps of 25 mV (R1 = 10 kOhm times Iref/8)
- the comparator's trip point of inp - inn in mV, so that cmp = 1 when the target lies more than that above Vout
- the divider transfer, either ideal steps of Iref/8 or a table of the current sunk from iout by each of the 16 words.

A table is a text file with one word per line, the word as b3..b0 and the current in uA (for example `1011 7.5`), with `#` starting a comment. Every word must appear exactly once, and a missing word, a second entry, a malformed word or a value that is not a finite number stops the model with an error. Vout at each word is taken relative to word 0000, so leakage at 0000 does not move the start.

The model returns the word after every falling edge, the number of falling edges to done (`clocks`), the final word and the final |Vout - target| in steps (`error_lsb`). `python3 -m haultrim.cli loop OFFSET_LSB... [--transfer FILE] [--comparator-offset-mv MV]` prints them as a table for each offset. With the ideal divider and no comparator offset it gives:

| offset_lsb | Final word | clocks | error_lsb |
|---|---|---|---|
| -9 | 1111 | 9 | 2.0 |
| -6.7 | 1111 | 9 | 0.3 |
| -2.4 | 1011 | 5 | 0.6 |
| 0.6 | 0001 | 3 | 0.4 |
| 3.3 | 0100 | 6 | 0.7 |
| 6.2 | 0111 | 9 | 0.8 |
| 9 | 0111 | 9 | 2.0 |

The five targets inside the range meet the loop rows (9 clocks, 1 LSB). The two outside it end at the last word of their sign, 2 LSB away.

The 3-bit magnitude corrects at most 7 steps either way. For an offset beyond that the command prints a warning line, that the offset lies outside the trim range of plus and minus 7 steps, before its search.

## Tests

`rtl/trim_counter_tb.v` places the counter in a behavioural loop. Vout moves one step per count in the sense above, and cmp follows 5 ns after each rising edge. The testbench takes the offset and the start sequence as plusargs and prints the word after every falling edge, the done edge and the error. `tests/test_counter.py` compiles it with `iverilog -g2012`, runs it with `vvp` and checks:

- 16 searches on both sides, in and out of range (up to plus and minus 9 steps), including a flip seen at X111 (plus and minus 6.5) and X111 reached without a flip (plus and minus 7.2), each for its word after every edge, its clock count, its error and the word held for two edges after done
- start asserted in the middle of a search, which clears the word and done within 1 ns, followed by a correct new search
- a restart after done with a full-period start, and the short start pulse above, which must load the stale decision
- a compile error, a run without its end line and a counter that never asserts done, each of which must fail
- the fault `tests/faults/counter_ignores_flip.patch`, applied with `git apply` to a copy of the RTL, which fails the 6 searches that end inside the range before X111 and leaves the product file untouched.

`tests/test_loop.py` holds the model to the searches by hand above, the sense of each count, a comparator offset of plus and minus 20 mV (3.3 ends at 0101 with 1.7 LSB and at 0011 with 0.3 LSB) and one of -10 mV that turns the sign at offset_lsb = 0.3, and the written table `tests/cases/wide_step_transfer.txt`, whose 1.5 LSB step from magnitude 3 to 4 moves offset_lsb = 4.2 from 0101 to 0100. Broken tables and offsets must fail. The command must warn at plus and minus 7.01 and 40 steps and must not at plus and minus 6.99 and 7, and print its search in every case. At the five targets and at plus and minus 9 steps the model agrees with the counter in Icarus word for word after every falling edge, with the same clock count and error.

`taskset -c 0 python3 -m pytest -q tests/test_counter.py tests/test_loop.py` passed all 72 tests on the tree of commit c8b883d, with Icarus Verilog 13.0, and the table above is the output of `python3 -m haultrim.cli loop -9 -6.7 -2.4 0.6 3.3 6.2 9` on the same tree.

## Loop bench

`benches/loop.sp` closes the loop at transistor level on ht_trim. The counter runs in ngspice through d_cosim, from `build/cosim/trim_counter.so`, which `make` builds from `rtl/trim_counter.v` with Verilator through ngspice's `vlnggen` script. The bench holds:

- a transimpedance stage of the bench (an ideal amplifier holding iout at VDD/2 through R1 = 10 kOhm), whose output reaches inn through 10 kOhm and 1 pF, with the target at VDD/2 reaching inp through the same
- a sensor current that sinks offset_lsb steps of 2.5 uA from iout, which puts Vout offset_lsb steps above the target at word 0000
- one supply source feeding vdd through 10 Ohm, with the counter's clock and word drivers (two kit inverters each), an inverter on the comparator's output and the clock inverters of four flip-flops with 10 fF each, all drawn from the far side of that resistor beside the block
- Iref from the source side, so that idd_ua, the average current into the block's vdd from the release of start_n to done, leaves it out.

start_n is released at 1.2 us, after a rising edge at 0.5 us at word 0000, so the first falling edge of the search comes at 2 us. The bench prints the word 0.3 us after each falling edge (word_1 to word_9), clocks, code, error_lsb (|Vout - target| at the end in steps of 25 mV) and idd_ua.

Figures from `signoff run signoff/trim_sky130.toml` (extracted ht_trim) and `signoff run signoff/trim_sg13g2.toml` (schematic), both on the tree of the change that set the SKY130 ladder unit and feed for the loop's residual, pinned to four cores each:

| offset_lsb | Final word | clocks | error_lsb SKY130 tt / ss / ff | error_lsb SG13G2 tt / ss / ff |
|---|---|---|---|---|
| -6.7 | 1111 | 9 | 0.011 / 0.005 / 0.047 | 0.392 / 0.216 / 0.586 |
| -2.4 | 1011 | 5 | 0.493 / 0.493 / 0.487 | 0.723 / 0.643 / 0.823 |
| 0.6 | 0001 | 3 | 0.379 / 0.385 / 0.365 | 0.402 / 0.387 / 0.410 |
| 3.3 | 0100 | 6 | 0.521 / 0.505 / 0.556 | 0.688 / 0.641 / 0.727 |
| 6.2 | 0111 | 9 | 0.502 / 0.500 / 0.520 | 0.781 / 0.698 / 0.846 |

Every search ends on the same word and takes the same number of clocks at every corner of both kits, and loop_clocks and loop_error are met at the five locked targets. offset_lsb = 3.3 ends at 0100 with 0.52 LSB on SKY130 at tt (R1), and 6.2 takes 9 clocks (R6). The stretch row supply_current gave 53.3 to 54.7 uA on SKY130 and 53.7 to 55.9 uA on SG13G2, against 100 uA; the divider draws most of it (doc/dac.md, Results). The fault counter_ignores_flip was caught on both kits by loop_error, in the same runs.

### Runs that stop

Four SG13G2 schematic runs stopped with 'Timestep too small' about a nanosecond after a clock edge: tt at 3.05 steps (6.00036 us), tt with the bcs passives at 3.3 (8.50124 us), and sf at 0.6 (10.0004 us) and 6.2 (4.50049 us). In the comparator's SR latch sr1 and sr2 lay between two PMOS that are both off while the latch holds a decision. With the trapezoidal rule sr1 rose to 1.2244 V, above VDD, and the clock buffer's output rang by 0.2 mV from point to point until the step failed. A 1 GOhm resistor from each of the two nodes to vdd let the runs finish, which placed the cause there. The bench was then given Gear's method (`.option method=gear`), with no tolerance changed, and all four runs gave their figures (commit f4bd872).

That mend held only as long as nothing else moved. Once the divider's wells went to its filtered rail (see Edges of the search), three SG13G2 edge runs stopped the same way under Gear's method: tt at -0.05 steps (0.501354 us), ss at 6.05 (4.00039 us) and ff at 6.05 (4.50046 us). A shunt of 1 TOhm from every node to ground (`.option rshunt=1e12`) let those three finish, but then the locked run at -6.7 steps and tt stopped at 9.0003 us, just after a falling clock edge, with sr2 at 1.2243 V against 1.1998 V on vdd. A latch output rising couples charge through the gate of the upper PMOS into the floating node and lifts it above vdd, and the solver fails where the reset turns that PMOS on again. The circuit was therefore mended: a weak PMOS with its gate at vss (sr_keep, 0.5/2.25 um on SKY130 and 0.5/1.95 um on SG13G2) holds each of sr1 and sr2 at vdd. It changes nothing while the upper PMOS is on, carries no current while the lower one is off, and in the one state where both conduct, on the way to a new decision, it is small beside the NMOS that pulls q down: at ff with the whole supply across it a keeper carries 12 uA on SG13G2 and 10 uA on SKY130, against 254 and 321 uA in the NMOS with its drain at VDD/2 (one ngspice operating point of each device alone).

With the keepers and Gear's method, and without the shunt, every edge run finished, but a whole sign-off run of `signoff/trim_sg13g2.toml` saw the locked run at -2.4 steps and ff stop at 8.00026 us, 0.26 ns after a falling clock edge, with no node outside the rails. The same deck finished when the keepers were taken out, when the divider was the earlier one, under the trapezoidal rule, or with the shunt, all at 0.7399 LSB, so the stop lies in the solver's step control rather than in a node of the circuit. The shunt moved error_lsb by at most 0.000002 LSB in the 23 SG13G2 runs, 14 locked and 9 edge runs of the divider with the filtered rail and without the keepers, that finished both with and without it, and the bench took it. The keepers moved no figure of those runs but one: SG13G2 at -6.05 steps and tt, whose decision at 1110 lies 0.04 mV from the trip point (The model at the edges), ended at 1111 with 0.987 LSB instead of 1110 with 0.001 LSB.

Once the filtered rail's device and capacitor were made four times larger, a whole sign-off run stopped once more, with keepers, Gear's method and the shunt: the locked run at -2.4 steps and ss at 2.50045 us, 0.45 ns into a rising clock edge, with no node outside the rails and the last steps doubling from 9 ps to 202 ps before the failure. The same deck finished with the largest step held to 1 ns (18 s against 15 s) or 0.5 ns (37 s), or with the clock bridge's thresholds moved, all at 0.6365 LSB, and stopped alike with Gear's second order. The transient's largest step is now 1 ns (`tran 2n 11.5u 0 1n`), a tighter setting, not an easier one. With it, all 30 SG13G2 loop runs of the locked, edge and ripple rows finished on the schematic, and all 30 on the extracted SKY130 block (`signoff sim CONFIG BENCH --corner tt,ss,ff --samples 0` for loop, loop_edge and loop_ripple in a copy of the tree of this change). SG13G2 at -6.05 steps and tt moved back to 1110 with 0.0005 LSB, the same decision 0.04 mV from the trip point. Whether the keepers and the shunt are still needed with the 1 ns step was not settled: copies without either ran their planted case to the end (below).

These stops came and went with changes that should not matter to a decision, such as the size of a rail capacitor, so they point at the solver's step control near the clock bridges and the comparator's edges as much as at the circuit. The cases are kept as tests so that the next change shows whether it brings one back.

When the divider took its bias from Iref, a whole run of the SG13G2 edge rows stopped again: 0.05 steps at ff at 10.0003 us, 0.3 ns into the falling clock edge at 10 us, long after the search had ended at 4 us, with no node outside the rails (the node voltages of the last points, read back with spicelib). The same deck finished, at 0.9516 to 0.9517 LSB, with the largest step at 0.5 ns, with gmin at 1e-13, under the trapezoidal rule, or with the shunt at 10 GOhm instead of 1 TOhm. The shunt is now 10 GOhm (`.option rshunt=1e10`), which draws at most 0.13 nA from a node at 1.32 V, 5e-5 of a step; a halved step would have doubled the run time of every loop transient. The case is the eleventh in `tests/test_loop_stops.py`, and the planted patch `tests/faults/loop_tera_shunt.patch` puts the shunt back to 1 TOhm in a copy of the bench, whose run stopped at 10.0003 us until the divider was sized by `haultrim size dac` (below).

When `haultrim size dac` first wrote the divider's records, on an intermediate sizing of that change whose cg_out was at least 0.5 um long, a whole run of `signoff/trim_sg13g2.toml` saw the locked run at -6.7 steps and ff stop at 7.50032 us, 0.32 ns into the rising clock edge at 7.5 us, with no node outside the rails (the node voltages of the last points, read back with spicelib, moved by at most 0.2 mV apart from the clock source). 0.32 ns into a 1 ns edge is where the clock source crosses 0.3 VDD, the lower threshold of the bridge into the counter, and the stops above at falling edges, 0.26 to 0.3 ns in, lie at or near where it crosses 0.7 VDD. Between those thresholds the bridge gives the counter an unknown level. In a scratch copy of the deck, each group of the divider's devices put back to the hand sizing let the run finish, as did the largest step at 0.5 ns and a bridge with one threshold at VDD/2 or a band of 0.45 to 0.55 VDD. The bridge now switches at VDD/2 alone, as the input of a CMOS gate does, so the counter never sees an unknown level. All 30 SG13G2 loop runs of the locked, edge and ripple rows then finished, and every figure agreed with the earlier bench's sign-off run to within 4e-6 LSB, apart from the run that had stopped (`signoff sim signoff/trim_sg13g2.toml BENCH --schematic --corner tt,ss,ff --samples 0` for loop, loop_edge and loop_ripple, in a copy of the tree of this change). The case is the twelfth in `tests/test_loop_stops.py`, and the planted patch `tests/faults/loop_bridge_band.patch` puts the band back in a copy of the bench. Its run stopped at 7.50032 us on that sizing, whose SG13G2 cg_out was 8 fingers of 8/0.5 um; on the committed record, where cg_out is 8 fingers of 8/0.18 um (doc/sizing.md, Search), the copy runs the case to the end, and its test stands as an expected failure. With the sized divider the copy with the shunt at 1 TOhm runs its case to the end too (with either bridge on the intermediate sizing, and with the bridge at VDD/2 on the committed records), so that test stands as an expected failure as well.

When `haultrim size dac` sized the bus amplifier, a whole run of `signoff/trim_sg13g2.toml` saw the locked run at -6.7 steps and ss stop at 5.00041 us, 0.41 ns into the falling clock edge at 5 us, before the bridge into the counter had switched, with no node outside the rails and no node of the block moving by more than 0.2 mV a nanosecond over the last points (read back with spicelib from a copy of the deck that saved every node voltage). In copies of the deck, any one of the amplifier's devices put back to its earlier size let the run finish, and so did the largest step at 0.5 ns, a relative tolerance of 1e-4, or an absolute current tolerance of 0.1 pA in place of ngspice's 1 pA. The bench now sets `abstol=1e-13`, a tighter tolerance, not an easier one: the run at -2.4 steps and ss gave the same figures to six digits in the same time (16.8 s against 17.4 s), the stopped run ends at 1111 with 0.216 LSB, and all 30 SKY130 loop runs of the locked, edge and ripple rows on the extracted block of an intermediate record of that change gave the figures of its sign-off run without the option to the last printed digit (`signoff sim signoff/trim_sky130.toml BENCH --corner tt,ss,ff --samples 0`). The case is the thirteenth in `tests/test_loop_stops.py`, and the planted patch `tests/faults/loop_default_abstol.patch` puts ngspice's tolerance back in a copy of the bench, whose run stops at 5.00041 us on the committed records; its test passes, so this guard has a failing planted case. The patches of the shunt were written again for the bench's new option line.

`tests/test_loop_stops.py` runs the thirteen cases above from `tests/cases/loop_stops_sg13g2.toml`, whose sf corner and bcs passives are not corners of the specification, and holds each against the model. It applies the planted patch `tests/faults/loop_two_ns_step.patch` to a copy of the bench, whose run at -2.4 steps and ss stopped at 2.50045 us; since the divider took its bias from Iref that copy runs all eleven cases of that time to the end, and its test stands as an expected failure too. A plain test applies each of the planted patches, five of whose tests are expected failures, so a patch that no longer applied would fail there. Two more planted patches, `tests/faults/comparator_without_keepers.patch` (a copy of the SG13G2 netlists) and `tests/faults/loop_without_shunt.patch` (a copy of the bench), stopped their cases (-6.7 steps at tt at 9.0003 us, -2.4 steps at ff at 8.00026 us) before the 1 ns step, and run them to the end with it. Their tests stand as expected failures, and the gap, that no test fails when either mend is taken out, stands in `signoff/pending` as `haultrim:stop-guards`. The earlier planted patch, which took Gear's method out of the bench, was removed, because with the keepers its copy ran to the end.

## Model against the co-simulation

`haultrim loopcheck CONFIG FOLDER` compares every run of the loop bench folder of `signoff run` with the model's search on the ideal divider without comparator offset (the edge rows are compared on the measured divider, see The model at the edges): the word after each of the nine falling edges (held at the final word after done), the clock count and the final word. It takes the targets and corners of every loop row of the configuration and its included limits, and the folder must hold exactly those runs. It exits with 1 when a run disagrees, and with 2 when a run is missing, a run of another target or corner is present, or a run can't be read. `make predictions` runs it on the five locked targets at tt, ss and ff of both sign-off runs, the extracted SKY130 ht_trim and the SG13G2 schematic, so the loop is not simulated again for the comparison. `tests/test_loop_cosim.py` runs the two targets beyond the range, -9 and +9 steps, on the extracted SKY130 block at tt. In the CI run of commit 64bc298 (`doc/budget.md`) all 15 runs of each configuration agree code for code. The comparison itself is tested with a word changed after one edge, after done, unequal clock counts in both orders, a changed final word, missing or garbled figures, folders that are empty, hold a run without a log or are misnamed, and folders that lack a locked run, hold one more target or hold a run of another corner (sf). A folder of one locked run written from the model's own search fails so.

## Edges of the search

The search stops at the first word whose decision finds Vout past the target, so with ideal steps the residual lies between 0 and 1 LSB. Let the target lie |t| steps from Vout at word 0000, let S_k be the sum of the real steps up to magnitude k on the sign that the first decision picks, in steps of 25 mV, and let T be the comparator's trip point of target - Vout. The search stops at the first k at which Vout has passed the target by more than T on the side that ends the search, and leaves a residual r = S_k - |t|. Two kinds of target sit near the 1 LSB of loop_error:

- **A target a fraction d past an edge** (|t| = k - 1 + d) ends at k with r = 1 - d + (S_k - k). It goes over 1 LSB once the integral error at the final word, S_k - k, exceeds d. For the first word of either sign that is the +0 to +1 or -0 to -1 step less one step. A trip point moves nothing here until it reaches about one step (25 mV), since the decision before the last one finds Vout short of the target by 1 - d steps.
- **A target a fraction d short of an edge** (|t| = k - d) reaches the target at k with only d + (S_k - k) to spare. A decision error larger than that, 1.25 mV for d = 0.05 with ideal steps, carries the search to k + 1 and leaves r = 1 + d + (S_(k+1) - k - 1). Here the comparator sets the residual, through its trip point and whatever disturbs the decision, such as supply ripple.

At t = plus or minus 0.05 the first decision sees only 1.25 mV, and a decision error beyond that loads the wrong sign. The search then stops at the first word of that sign with r = 1.05 plus that step's error.

The rows loop_edge_error (targets just past an edge, the first kind: -6.05, -0.05, 0.05 and 6.05 steps on SG13G2 and -5.8, -0.05, 0.05 and 5.8 on SKY130) and loop_edge_ripple (2.95 steps on SG13G2 and 2.82 on SKY130, short of an edge, with 50 mV of square ripple that steps VDD down at each rising clock edge) run the loop bench (`benches/loop.sp`, parameter ripple_mv) at tt, ss and ff of both kits. The SKY130 figures come from `signoff run signoff/trim_sky130.toml` on the extracted ht_trim of the change that set the ladder unit and the feed for the residual (doc/dac.md, The ladder's division), the SG13G2 figures from CI's sign-off run of commit 45d71ea on the schematic, whose SG13G2 netlists are the present ones:

| Target (steps), SKY130 / SG13G2 | SKY130 word | SKY130 error_lsb tt / ss / ff | SG13G2 error_lsb tt / ss / ff |
|---|---|---|---|
| -5.8 / -6.05 | 1111 | 0.911 / 0.895 / 0.947 | 0.051 / 0.866 / 0.222 |
| -0.05 | 1001 | 0.934 / 0.936 / 0.924 | 1.041 / 1.014 / 1.081 |
| 0.05 | 0001 | 0.929 / 0.935 / 0.915 | 0.952 / 0.937 / 0.960 |
| 5.8 / 6.05 | 0111 | 0.902 / 0.900 / 0.920 | 0.931 / 0.848 / 0.996 |
| 2.82 / 2.95 with ripple | 0011 | 0.064 / 0.072 / 0.047 | 0.049 / 0.014 / 0.074 |

The SKY130 divider's average step is 0.96 of 25 mV (doc/dac.md, The ladder's division), so its targets are set at its own edges. Magnitude 6 lies at 5.72 to 5.79 steps and full scale at 6.70 to 6.76 at tt, ss and ff, so 5.8 steps lies just past the last edge, and magnitude 3 lies at 2.87 to 2.90 steps, so 2.82 steps lies 0.05 to 0.07 steps short of it, where the ripple has that much to move.

What sets each miss:

- **SG13G2 at -0.05 steps.** The +0 to +1 step, measured by the dac bench at the same corners, is 2.676, 2.626 and 2.743 uA at tt, ss and ff (1.070, 1.050 and 1.097 steps of 2.5 uA), so the residual is that step less 0.05. The step is the sign mirror's current gain at 2.5 uA, about 1.067 at tt, against 1.006 at 17.5 uA. At 2.5 uA the mirror's diode sits at a VDS of 0.315 V while its output is held at VDD/2, 0.6 V, and the long mirror (L = 10 um) does not make up the difference at that current. The -0 to -1 step, which passes no mirror, is 2.506 uA at tt, and the bench leaves 0.05 steps there 0.954 LSB away.
- **2.95 steps with the ripple.** The supply step reaches Vout through the divider, far more than through the comparator (about 0.02 mV of trip point for a 50 mV step): through the nwells of the ladder, the bus devices and the PMOS sign switches, the gates of the off switches and the bus amplifier. The divider puts its nwells, code buffers and the amplifier's load and second stage on a rail filtered from vdd (`doc/dac.md`, Supply steps), and the SG13G2 schematic ends at 0011 at every corner.

A first attempt on the SG13G2 sign mirror doubled and quadrupled its length (L = 20 and 40 um, W scaled with it) in copies of the netlist, with the dac bench run without mismatch. The +0 to +1 step fell from 1.067 to 1.060 and 1.053 LSB of the divider at tt and from 1.086 to 1.075 and 1.066 at ff, not enough to bring the residual under 1 LSB. A second attempt swept the mirror alone (two diode units and two output units of the kit's sg13_lv_nmos, the diode fed 2.5 and 17.5 uA and the output held at 0.6 V, one ngspice operating point each) over W of 0.5 to 4 um and L of 5 to 20 um at tt, ss and ff:

| W / L (um) | gain at 2.5 uA tt / ss / ff | gain at 17.5 uA tt / ss / ff | diode VDS at 17.5 uA, ss (V) |
|---|---|---|---|
| 4 / 10, as drawn | 1.067 / 1.056 / 1.080 | 1.006 / 0.998 / 1.014 | 0.63 |
| 4 / 20 | 1.034 / 1.026 / 1.044 | 0.995 / 0.985 / 1.001 | 0.81 |
| 2 / 20 | 1.015 / 1.008 / 1.023 | 0.980 / 0.907 / 0.990 | 1.11 |
| 1 / 10 | 1.016 / 1.007 / 1.025 | 0.976 / 0.904 / 0.988 | 1.13 |

The gain error follows the difference between the diode's VDS, which is its VGS, and the output's 0.6 V. A narrower or longer device raises VGS and brings the gain at 2.5 uA towards 1, but at 17.5 uA the diode then stands far above 0.6 V, the gain falls to 0.90 at ss, where the diode's drain at 1.1 V would stand above the 1.08 V supply less the drop of the ladder and the sign switch. No size holds the gain within 2 percent at both ends of the range at every corner, so the mirror must hold its diode's drain at the output's voltage (a cascode or a regulated diode), with a bias taken from Iref. That belongs to the divider sizing step, which sizes the sign mirror from equations. Neither sweep was committed.

A third attempt held the trade against the whole divider. `signoff sim signoff/trim_sg13g2.toml dac --schematic --corner tt,ss,ff --samples 0`, without mismatch, ran in a scratch copy of the tree of commit 0b34ec9 with the mirror's diode, output and dummy units set to each size below in the record and the netlists written again. The +0 to +1 step is sunk_ua_1001 less sunk_ua_0000, as the search sees it from word 0000:

| W / L (um) | +0 to +1 step in steps of 2.5 uA, tt / ss / ff | fullscale_pos at ss (uA) | dnl at ss (LSB) |
|---|---|---|---|
| 4 / 10, as drawn | 1.070 / 1.050 / 1.097 | 17.37 | 0.048 |
| 2 / 10 | 1.040 / 1.027 / 1.062 | 16.96 | 0.071 |
| 3 / 15 | 1.039 / 1.026 / 1.058 | 17.00 | 0.068 |
| 4 / 20 | 1.038 / 1.026 / 1.055 | 17.03 | 0.067 |
| 4 / 22 | 1.034 / 1.023 / 1.051 | 16.90 | 0.091 |
| 3.5 / 20 | 1.033 / 1.022 / 1.050 | 16.82 | 0.104 |
| 4 / 25 | 1.030 / 1.020 / 1.046 | 16.64 | 0.138 |
| 3 / 20 | 1.029 / 1.019 / 1.045 | 16.42 | 0.179 |
| 2 / 15 | 1.026 / 1.016 / 1.043 | 15.85 | 0.291 |
| 4 / 30 | 1.025 / 1.016 / 1.039 | 16.02 | 0.254 |
| 3 / 25 | 1.023 / 1.014 / 1.036 | 15.39 | 0.373 |

The residual at -0.05 steps is about the step less 0.05, so it needs a step under 1.05 at ff. Every size that gives one brings the positive full scale at ss to its limit or under it, because the diode's VGS at 17.5 uA leaves its drain too little headroom there (the second attempt's last column): 4 / 25 stands 0.014 uA above the 16.625 uA limit, the four sizes with a smaller step fall under it, and three of them miss dnl as well. The best size that keeps every dac row with margin, 4 / 20, ran through `signoff sim signoff/trim_sg13g2.toml loop_edge --schematic --corner tt,ss,ff --samples 0` in the same copy and ended -0.05 steps at 1001 with 0.985, 0.975 and 1.003 LSB at tt, ss and ff, the other nine edge runs within 1 LSB. That is the best figure of the three attempts, still over 1 LSB at ff. It was not taken into the record, because it leaves the positive full scale 0.41 uA from its limit at ss without mismatch, where the drawn mirror leaves 0.75 uA, and the slow-cold crossing (design review W2) lowers that headroom further. The -0.05 case stays listed with the drawn mirror's figures until the divider sizing step draws a mirror that holds its diode's drain at the output's voltage. No part of this attempt was committed but this table.

### Every target of the range

A target a fraction d past an edge ends one real step less d away, so as d falls the worst residual over every target of the range approaches the longest step that a search meets. The comparator's trip point adds to it where it delays the stop: for a target short of an edge, a decision error e carries the search one word on once e exceeds what the target has to spare. A sample's worst residual is therefore close to its longest step plus |T|, its trip point in steps (within 0.026 LSB, and never above it, over the 120 samples below).

`signoff/cross_sky130.toml`, the crossings configuration, which CI does not run, holds three rows of this. loop_near_edge_error runs the loop bench at 0.01 steps past the zero edge on both sides at tt, ss and ff, and loop_edge_error_hot at -0.05 steps at ff, 125 C and 1.95 V (the corner ff_hot). loop_residual_mc runs `benches/loop_residual.sp`, which prints one sample's divider transfer (the dac bench's 16 operating points) and the comparator's trip point behind the loop's 10 kOhm and 1 pF sources (the kickback bench's search) from one deck, and its post, `python3 -m haultrim.residual`, runs the model's search at every target from -7 to +7 steps, 0.01 steps apart, and prints the worst error, its target and the percentage of targets over 1 LSB, for 40 samples at tt, ss and ff. `tests/test_residual.py` holds the model on a loop_residual run's transfer and trip point against the loop bench at six targets at each corner (`tests/cases/residual_bench.json`): the same final words, and errors within 0.009 LSB.

On the extracted SKY130 ht_trim of the change that set the ladder unit and the feed (`signoff sim signoff/cross_sky130.toml BENCH --corner tt,ss,ff,ff_hot`, with `--samples 0` for loop_edge and 40 for loop_residual):

| Row | tt | ss | ff | ff_hot |
|---|---|---|---|---|
| loop_near_edge_error at -0.01 / 0.01 (LSB) | 0.974 / 0.969 | 0.976 / 0.975 | 0.964 / 0.955 | 0.991 / 0.967 |
| loop_edge_error_hot at -0.05 (LSB) | | | | 0.951 |
| model's worst over every target, without mismatch (LSB) | 0.990 | 0.991 | 0.989 | 1.006 |
| loop_residual_mc, worst of 40 samples (LSB) | 1.155 | 1.234 | 1.168 | |
| targets over 1 LSB, mean of 40 samples (percent) | 1.5 | 2.4 | 1.2 | |

Without mismatch every target at the three corners ends within 1 LSB with about 0.01 LSB, 0.25 mV, to spare, against a trip point of -0.055 to +0.006 mV there. At the crossings the model's worst over every target on the extracted cell's transfer is 0.930 at ss, -40 C and 1.62 V, 0.939 at ff, -40 C and 1.62 V, 0.993 at ff, 125 C and 1.62 V, 0.979 and 0.990 at sf and fs, and 1.006 and 1.005 at ff and ss at 125 C and 1.95 V, where the sign mirror's +0 to +1 step exceeds 25 mV (doc/dac.md, The ladder's division). There only targets less than 0.006 steps past zero end over 1 LSB; the loop bench at 0.01 steps past it ends at 0.991 LSB at ff, 125 C and 1.95 V, and was not run at ss there.

With mismatch loop_residual_mc misses at every corner, and the analysis above says why no divider of this structure meets it beside the full-scale rows. The worst sample at tt and ss, sample 4, has its longest step at 0.994 LSB but a trip point of 6.1 mV, 0.245 LSB, at ss; such an offset is within the 3 mV sigma that the row offset_sigma allows (the trip points spread by 1.74, 2.46 and 1.45 mV rms at tt, ss and ff). The trip points alone reach 0.25 LSB, and the longest step of a sample grows with its DNL, to 1.085 LSB here, while the full-scale rows hold the average step at 0.95 LSB or more. The row stays listed with its figures in `signoff/pending`.

### The model at the edges

`haultrim loopcheck CONFIG FOLDER --bench loop_edge --transfers DAC_FOLDER --trips VALUES_CSV` holds the model against the edge runs. At each corner the model takes the divider measured by the same sign-off run's dac bench without mismatch (the bench prints the current sunk at each word as sunk_ua_WWWW) and the comparator's sourced_offset from its values.csv as the trip point. The bench must end on the same words after every edge and with error_lsb within 0.01 LSB of the model's. A decision that the model finds within 0.25 mV of the trip point may go either way, so the bench may agree with the search at the trip point or at either end of that margin. `make predictions` runs it on both sign-off runs. On the dac and loop_edge runs of `signoff sim CONFIG BENCH --corner tt,ss,ff --samples 0` on the tree of this change, with the trip points of the CI run of commit 3e43bc8, every target of both kits agreed at every corner, with error_lsb within 0.004 LSB. SG13G2 at tt and -6.05 steps agreed only through the margin, because its decision at 1110 lies 0.04 mV from the trip point. SKY130 at ff and -6.05 steps held the trip point's sense in those runs: the model stopped at 1110 with Vout 0.67 mV short of the target, as the bench did, because the trip point was +0.80 mV, and with the sign reversed or without the trip point it would have gone on to 1111. With the present divider and comparator no locked run sits that close to its trip point, so `make predictions` no longer holds the sense; `tests/test_loop_cosim.py` holds it on the model (a trip point of 1.2 and 1.3 mV at 2.95 steps). The ripple row runs as the bench loop_ripple. `--bench loop_ripple` holds its runs against the model in the same way, although the model has no supply, so they agree only where the ripple moves no decision. `make predictions` runs it on the SG13G2 runs, which agree at every corner. On the extracted SKY130 runs of the earlier divider it failed at ss, where the bench ended at 0100 with 1.058 LSB and the model at 0011 with 0.0485 LSB. With the bias from Iref the extracted SKY130 runs end as the model does at every corner, 0100 at ff included, and so they do at 0011 since the comparator's layout was made symmetric, so `make predictions` holds both kits' ripple runs. `tests/test_loop_cosim.py` holds ripple runs that end as the model does, one carried a word on, and a garbled ripple folder name, which must pass, fail and be an error.

`tests/test_loop_cosim.py` holds the model's residual at -0.05 steps with a +1 step of 2.676 uA to the hand figure 1.0204 LSB (26.76 mV is 1.0704 steps, less 0.05), a trip point of 1.2 and 1.3 mV either side of the 1.25 mV that 2.95 steps has to spare, error_lsb 0.0099 and 0.0101 LSB from the model's on both sides, decisions 0.2 and 0.3 mV from the trip point on both sides, and missing or garbled transfers, trip points and error figures, a second trip point at one corner and a corner without a transfer, all of which must fail.
