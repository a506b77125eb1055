# ht_comparator

ht_comparator is a double-tail comparator (Schinkel's form) with an SR latch and an output buffer. It decides on the rising edge of clk and holds the decision in the SR latch for the whole clock period. `out` is 1 when inp is above inn. In the trim loop the target is on inp and the transimpedance output on inn.

| Port | Direction | Meaning |
|---|---|---|
| vdd | supply | 1.80 V nominal (1.62 to 1.95 V) |
| vss | supply | ground and substrate |
| clk | input | decides on the rising edge, resets while low |
| inp | input | non-inverting input (target) |
| inn | input | inverting input |
| out | output | 1 when inp > inn at the last rising edge of clk |

## Circuit

While clk is low the preamplifier's PMOS resets (mrp1, mrp2) pull fn and fp to vdd, the latch tail (mtl) is off and the latch reset devices (mrl1, mrl2), driven by fn and fp, hold outp and outn at vss. Both latch outputs are low, so the NOR latch holds its state.

When clk rises the clocked tail (mtp) turns on and the input pair discharges fn and fp. The side with the higher gate voltage discharges faster. When inp is the higher input, fn falls first, mrl1 releases outp first, and the cross-coupled latch (mlp1, mlp2, mln1, mln2, fed by mtl) regenerates to outp = 1. The NOR latch then sets q, and the output inverter drives `out` from qb. In each NOR gate the node between the two series PMOS (sr1, sr2) would float while both are off, so a weak PMOS with its gate at vss (mkp1, mkp2) holds it at vdd (Trim counter and loop model, Runs that stop).

The offset is set by the input pair, with the latch reset pair and the latch divided by the preamplifier's integrating gain. So the input pair carries most of the area.

## Sizing

The sizes are in `sizing/sky130/ht_comparator.toml`, written by `haultrim size comparator --kit sky130` (`doc/sizing.md`). The sizer chose the input pair and the preamplifier tail to meet its budget of 2 mV offset sigma and 4.5 ns delay at the worst corner with the layout's wiring, and took the other devices from its default table:

| Device | W/L (um) | Set by |
|---|---|---|
| input pair (in_p, in_n) | 4 units of 20/0.75 a side, 4 fingers of 5 um | the sizer: least gate area that meets the budget |
| preamplifier tail (tail_pre) | 0.5/0.15 | the sizer: least tail current among equal areas |
| latch reset pair, latch pairs, latch tail, logic | as in the hand sizing below | the sizer's default table |

The sized pair has 2.4 times the gate area of the hand sizing below. The hand sizing met every row of the specification, but its offset sigma of 2.42 mV at ss (2.70 mV over 200 samples) was above the design budget of 2 mV, and the sizer's model puts it at 2.77 mV. The hand sizing is kept as a test case of the sizer (`tests/cases/sky130_hand_comparator.toml`).

### Hand sizing

The first record came from a short hand calculation on operating points of the kit's models at tt, 27 C, made by `doc/handcalc/comparator_devices.py`, and from sign-off runs:

| Device | W/L (um) | Why |
|---|---|---|
| input pair (in_p, in_n) | 2 units of 16/0.7 a side, 4 fingers of 4 um | pair mismatch near 1 mV sigma, gm/ID above 15 1/V |
| preamplifier tail (tail_pre) | 1/0.5 | limits the current, so the pair integrates in moderate inversion |
| latch reset pair (reset_latch) | 2/0.5, 4 fingers | second-stage input |
| latch pairs (latch_n, latch_p) | 2/0.3, 4 fingers | regeneration well under a nanosecond |
| latch tail (tail_latch) | 4/0.15 | |
| preamplifier reset, clock inverter, NOR latch, output inverter | 0.15 um long | digital |

Offset. With clk high the tail's gate is at VDD and its drain at the sources of the input units, near 0.20 V, so the tail works in triode. Solved together with the four input units at the common mode of 0.9 V, it carries 80 uA, so one input unit carries 20.1 uA at gm/ID of 17.7 1/V. A Monte Carlo of 100 pairs of two such units a side (seed 11, the kit's tt_mm section, gate at 0.75 V) gives sigma(dI/I) of 1.29 percent at gm/ID of 11.7 1/V, which is 1.11 mV of gate voltage. The preamplifier integrates until fn and fp have fallen from VDD to the reset pair's threshold (0.65 V), so its gain is about gm/ID times that drop, 17.7 x 1.15, or 20. The reset pair has 22 times less area than the input pair, so its own mismatch of about 5 mV is divided to 0.3 mV. On paper the comparator lands near 1.2 mV sigma.

Its extracted netlists gave 1.9 to 2.6 mV, so the hand calculation is optimistic by a factor of about two at ss. The extracted wiring puts 21 fF on each of fn and fp and 34 fF on each of outp and outn. The pair's own mismatch is the same on both netlists, so the extra spread comes from the latch side, which is likely seen through a lower preamplifier gain once the outputs regenerate later. We have not separated the contributions device by device.

The input pair and the tail took four attempts:

- An 8/0.15 tail left the pair in strong inversion and gave 5 to 7 mV sigma on the schematic.
- A 1/0.5 tail with two 8/0.7 input units a side (fingers of 2 um) met every row on the schematic (1.7 to 1.8 mV sigma), but gave 3.09 mV at ss after extraction.
- Tails of 1/1 and 2/0.5 were worse after extraction (3.28 and 4.65 mV at ss). Longer latch devices met the sigma (2.80 mV) but left 2.9 mV of systematic offset.
- Input units of twice that width (16/0.7, fingers of 4 um) with the 1/0.5 tail gave the figures below.

Delay. Each side of the preamplifier carries 40 uA into roughly 40 fF on fn or fp (devices and wiring), so the node falls the 1.15 V to the reset pair's threshold in about 1.2 ns at tt. Regeneration, the NOR latch and the buffer add about the same, so the decision was expected near 2.4 ns at tt. The extracted hand sizing gave 2.8 ns at tt and 4.3 ns at ss, the worst of 40 samples.

## Driving the inputs

In the loop inn is driven by the transimpedance stage, whose output reaches the pin through 10 kOhm with 1 pF to vss. When the preamplifier discharges fn and fp, the input devices' gate-drain capacitance kicks charge back into both inputs. A source with that impedance on inn alone moves the trip point beyond -25 mV at every corner, the edge of the bench's search range, so more than one loop step of 25 mV (see the kickback rows below). The kickback on the two inputs is nearly equal, so the target on inp must be driven through the same impedance, 10 kOhm and 1 pF, and the shift then falls to about -0.2 mV. Any circuit that drives the target must keep this match. The kickback bench holds the trip point with both inputs behind that source within the systematic offset's limit of plus and minus 1 mV.

## Layout

The layout is drawn by `haultrim/layout/`, which writes a Magic script that calls the kit's device generators and paints the wiring. Rows run from the NMOS logic row at the bottom, through the latch, reset and input rows, to the PMOS rows in one nwell at the top. The eight input units are placed in ABBA order on the left half of the row and in the mirror image of that with the two devices exchanged on the right (ABBA BAAB), so the row is common-centroid and each unit of minp faces a unit of minn across the axis. Each latch and reset pair row is split into two diffusions, the right one mirroring the left, each with sources at both ends and drains taking turns from its outer end (A B, B A), so the order is common-centroid and each device owns two end fingers. Every matched row has a dummy at each end, tied to its rail. Substrate tap rows sit between the NMOS rows, well tap rows inside the nwell, and a closed p+ guard ring surrounds the cell.

The two nets of each pair (fn and fp, outp and outn, inp and inn, q and qb) share a horizontal channel between two shield tracks on the row's rail, with equal spans, and their vertical spines are mirror images about the cell's axis. Before the shields and the source-ended fingers were added, fn carried 2.4 fF more than fp and the systematic offset was 5.3 mV at tt after extraction. Every other net that needs a spine (clk, clkb, ltail, out, vdd and vss) has two, mirror images of each other, joined by each of its tracks, so that each spine faces its own net or its partner across the axis. In a channel one net of a pair lies on the track farther from the row, so the stubs of the other net run on under that track to the same end, and the stubs of both are equally long.

The input row was ABBA ABBA, each of those nets had one spine, and each stub ended at its own track until the changes that added the swapped row, the second spines and the even stubs. minp then held both outer units, next to the dummies, and the lone spines of clkb and clk lay above the gate stubs of minp on one side and of minn on the other. The extracted cell had 33.39 fF of wiring on fn against 32.18 fF on fp, inp coupled 0.137 fF to clkb against 0.034 fF for inn, and the trip point behind the loop's matched sources (sourced_offset) was +0.70, +0.59 and +0.81 mV at tt, ss and ff. That took up to 0.81 mV of the 1.25 mV that a target 0.05 steps short of a word leaves the loop, and the SKY130 ripple case at 2.95 steps ended a word late at ff (`doc/loop.md`, Edges of the search). To find the cause, the wiring capacitors of the extracted netlist of the kickback bench at ff were set to the mean of each capacitor and its mirror image (a net of each pair exchanged for its partner), in a scratch copy by a script that is not kept. With every capacitor so set the trip point without mismatch was -0.018 mV and behind the matched sources -0.031 mV, against +0.482 and +0.812 mV as extracted. With only the capacitors of fn and fp so set they were -0.079 and +0.055 mV, and with only those of inp and inn the matched kickback fell from 0.330 to 0.122 mV. With the swapped row and the second spines alone, on the same bench (`signoff sim signoff/trim_sky130.toml kickback --corner tt,ss,ff --samples 0` on a working tree without the even stubs), the trip point without mismatch was +0.128, +0.055 and +0.177 mV at tt, ss and ff, and behind the matched sources +0.153, +0.067 and +0.226 mV. fn still carried 0.79 fF more wiring than fp, mostly to vss and tail, and setting the capacitors of fn and fp to their means moved the ff trip point to -0.092 mV. In every channel fn lay on the outer track, so its stubs were the longer. With the even stubs as well, fn and fp carry 34.54 fF each and inp and inn 25.13 and 25.07 fF, and the same command on the tree of that change gives a trip point of -0.018, -0.055 and +0.006 mV at tt, ss and ff, the same behind the matched sources to the search's last step, so the matched kickback is 0. The stubs that now cross the partner's track raise the coupling between fn and fp from 7.77 to 8.28 fF.

The bounding box is 3688 um2 with the keepers, and the second spines left it unchanged, 3660 um2 before the keepers (the hand sizing's was 2070 um2; `doc/trim.md`, Results, names the runs), inside the design budget of 4000 um2 for the comparator. Every port is labelled on metal2 in the top cell, and the inner nets are labelled too, so that testbenches can probe them on any extraction. `haultrim guardring` checks the ring on the GDS.

## Wire resistance

The rows of the specification run on capacitance-only extraction. `signoff/trim_sky130_rc.toml` extracts the comparator with wire resistance too (`parasitics = "rc"`) and holds its trip point without mismatch within the systematic offset's limit of plus and minus 1 mV, from the trip-only deck `benches/trip.sp`.

The first layout drew each latch and reset pair row as one diffusion with sources at both ends and drains in ABBA order, so both end fingers belonged to the first device of the pair (mlp1, mln1, mrl1). An end source contact carries one finger's current and an inner one carries two. The 0.5 um fingers hold a single contact each, which Magic rates at 585 Ohm on p diffusion and 185 Ohm on n diffusion, so the first device saw about half the source drop on two of its four fingers. With resistance extracted the trip point was 1.17, 1.34 and 1.31 mV at tt, ss and ff. Merging the pieces of one net at a time into a single node located the cause:

| Net without resistance | Trip point at tt (mV) | at ss (mV) |
|---|---|---|
| none | 1.166 | 1.337 |
| clk, clkb, fn and fp, q and qb | 1.166 | 1.337 |
| tail | 1.141 | 1.300 |
| outp and outn | 1.141 | 1.312 |
| vss | 0.897 | 0.995 |
| ltail | 0.397 | 0.482 |
| ltail and vss | 0.092 | 0.116 |

These runs used the trip search of the earlier bench, which read `out` at the end of a 6 ns window. Splitting the rows into two mirrored diffusions gave each device the same end fingers, and the bounding box did not change. Two other mends were tried at tt and dropped: an off dummy finger in the middle of one diffusion (-0.37 mV with resistance) and the split with the second device at the outer ends (-0.48 mV).

## Results

Figures from `signoff run signoff/trim_sky130.toml` and `signoff run signoff/trim_sky130_rc.toml` on the working tree that became commit 5a42e21 (it differed only in the docs and in a comment of `benches/probe.inc`), unpinned on eight cores, on the extracted netlist, with 40 mismatch samples at each corner where the row asks. The same run found drc, lvs and pex clean and caught the fault skewed_input_pair. The predictions in brackets are those of `haultrim size comparator --kit sky130` with the layout's wiring (the report beside the record in `build/size/sky130/`), which takes the wiring of the hand sizing's layout. The psrr prediction is for the median worst of 40 samples.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| offset_sigma (mV) | at most 3 | 1.63 (predicted 1.42) | 2.29 (1.99) | 1.37 (1.19) |
| offset_systematic (mV) | within 1 | 0.421 | 0.385 | 0.470 |
| offset_systematic with wire resistance (mV) | within 1 | 0.397 | 0.385 | 0.409 |
| delay, worst sample (ns) | at most 20 | 3.51 (predicted 2.85) | 5.44 (4.37) | 2.44 (2.03) |
| psrr, worst sample (dB) | at least 40 | 48.6 (predicted 49.7) | 47.2 (47.2) | 49.8 (51.3) |
| ripple_error, worst sample (mV) | at most 2 | 0.20 | 0.35 | 0.13 |
| ripple_error_late, worst sample (mV) | at most 2 | 0.16 | 0.35 | 0.13 |
| sourced_offset (mV) | within 1 | 0.690 | 0.580 | 0.800 |
| kickback, stretch (mV) | within 1 | 0.269 | 0.195 | 0.330 |
| kickback_one_sided, stretch (mV) | within 1 | beyond -25, the edge of the search range | beyond -25 | beyond -25 |

With the keepers of sr1 and sr2 (Circuit) the same configuration, run on the tree of that change pinned to two cores, gave offset_sigma 1.29, 1.90 and 1.04 mV at tt, ss and ff, offset_systematic 0.433, 0.397 and 0.482 mV, a worst delay of 3.55, 5.46 and 2.49 ns, a worst psrr of 50.1, 49.2 and 50.5 dB, a worst ripple_error of 0.21, 0.34 and 0.14 mV, and sourced_offset 0.702, 0.592 and 0.812 mV. The rows without mismatch moved by at most 0.012 mV. The rows with mismatch moved more: the offset sigma fell by 21 percent at tt, about the spread between two independent estimates from 40 samples (16 percent rms). That the two added devices changed the set of samples that the extracted SKY130 cell draws, rather than the comparator's matching, is inferred and was not tested; it fits the rows without mismatch and the SG13G2 schematic, which gave the same offset sigmas to the last digit, with its worst delay 0.03 ns longer.

With the swapped input row, the second spines and the even stubs (Layout), the same configuration on the tree of that change, pinned to four cores, gave offset_sigma 1.43, 2.05 and 1.17 mV at tt, ss and ff, offset_systematic -0.018, -0.055 and +0.006 mV, a worst delay of 3.68, 5.65 and 2.58 ns, a worst psrr of 50.4, 49.5 and 51.1 dB, a worst ripple_error of 0.20, 0.34 and 0.15 mV, sourced_offset equal to offset_systematic and kickback 0 at every corner, and trim_sky130 ended SIGNOFF PASS. The delays grew by 0.09 to 0.19 ns. The longer clock wiring and the added coupling between fn and fp may each account for part of that; the two were not separated. The offset sigmas rose by 8 to 13 percent, within the spread between two estimates from 40 samples; as with the keepers, the changed extraction draws another set of samples, and that this rather than the matching moved them is inferred, not tested. With wire resistance (`signoff run signoff/trim_sky130_rc.toml` on the same tree) the trip point without mismatch is -0.018, -0.055 and -0.006 mV, against 0.397, 0.385 and 0.409 mV in the table above.

The one-sided kickback row is a stretch row and misses by design. It shows the shift that an unmatched target would add (see Driving the inputs). The larger input pair kicks back more than the hand sizing's (-19 to -24 mV), and the matched source leaves 0.58 to 0.80 mV of the systematic offset's 1 mV.

The hand sizing gave these figures on the same benches (`.ci/run` on a fresh clone of commit 1271df7, two cores):

| Row | tt | ss | ff |
|---|---|---|---|
| offset_sigma (mV) | 1.90 | 2.42 | 1.72 |
| offset_systematic (mV) | -0.177 | -0.250 | -0.128 |
| offset_systematic with wire resistance (mV) | -0.128 | -0.214 | -0.055 |
| delay, worst sample (ns) | 2.81 | 4.26 | 1.97 |
| psrr, worst sample (dB) | 47.7 | 46.0 | 48.0 |
| sourced_offset (mV) | -0.385 | -0.421 | -0.385 |

Of the offset bench's 4663 transients at ss, 1786 were probes run again in the long window, against 4 of 2625 at tt and none at ff. The sized comparator decides 10 mV beyond its trip point in up to 5.4 ns at ss, and the probes near the trip point decide later than the 6 ns window.

## SG13G2

The SG13G2 comparator has the same topology, sized by `haultrim size comparator --kit sg13g2` (`sizing/sg13g2/ht_comparator.toml`, see `doc/sizing.md`): four units a side of four 1/0.5 um fingers, a 0.5/0.5 um tail, and the latch and logic scaled to the kit's 0.13 um minimum length. It has no layout yet, so `signoff/trim_sg13g2.toml` holds every row on the schematic, through the row's /schematic item, and each row stands open on `signoff/pending` for the missing layout. The fault skewed_input_pair is caught there too (`spec:offset_systematic/schematic`).

Figures from `signoff run signoff/trim_sg13g2.toml` on commit c160194, pinned to three cores, on the schematic, with 40 mismatch samples at each corner where the row asks. The predictions are those of `haultrim size comparator --predict` without wiring, which `make predictions` holds within a factor of two of the same runs.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| offset_sigma (mV) | at most 3 | 2.22 (predicted 1.94) | 2.42 (1.99) | 2.16 (1.92) |
| offset_systematic (mV) | within 1 | -0.018 | -0.006 | -0.018 |
| delay, worst sample (ns) | at most 20 | 0.92 (predicted 0.79) | 1.47 (1.23) | 0.63 (0.55) |
| psrr, worst sample (dB) | at least 40 | 53.9 (predicted 59.9) | 50.7 (57.1) | 57.2 (62.7) |
| ripple_error, worst sample (mV) | at most 2 | 0.13 | 0.23 | 0.11 |
| ripple_error_late, worst sample (mV) | at most 2 | 0.11 | 0.23 | 0.08 |
| sourced_offset (mV) | within 1 | -0.018 | -0.006 | -0.018 |
| kickback_one_sided, stretch (mV) | within 1 | -5.26 | -4.17 | -6.35 |

The matched kickback is exactly zero on the schematic, where both halves are identical. The psrr prediction is for the median worst of 40 samples and is not held to a factor.

## The offset bench

`benches/offset.sp` finds the trip point by bisection from -25 to +25 mV down to 20 uV, each probe a transient from the reset phase to the decision. The shared parts are included from `benches/comparator.inc` (supply, clock and the comparator), `setup.inc`, `probe.inc` (one probe) and `trip.inc` (the bisection), which the kickback and trip-only decks use too.

- A probe's decision is the sign of v(outp) - v(outn), counted once the two are more than VDD/8 apart. The bench carries their difference on one node (`decision`), and ngspice's `stop when` ends the transient at the first time point past that spread, so a probe costs only the time its latch takes to decide.
- A probe may run for 48 ns after the clock edge (`probe_window_ns`), inside a clock high phase 4 ns longer, so no second decision falls into it. The window is twice what a decision at the delay limit needs, because the latch is metastable over a wider band at slow and cold (see Slow and cold). A probe that decides later than 6 ns (`window_ns`) is counted in `long_probes`.
- A probe still undecided in the long window ends its search only if the probes two steps below and above it decide low and high. Otherwise the run prints an error and no figure, so every row that reads it fails.
- Each delay polarity is timed on the second of two decisions in one transient, the first one taken with the opposite input, because the SR latch holds the decision before. A transient whose `out` has not crossed VDD/2 by 6 ns after the second edge runs again with a 24 ns window (`long_window_ns`), so a delay between 6 and 20 ns is measured. A delay beyond the long window is printed as 24 ns.
- The psrr and ripple searches start from the run's own trip point and stay within 4 mV of it. A trip point beyond that window is printed at its edge. A rising supply step from 2 ns after the clock edge on starts its search at the shift of the rising step before it, and a falling step at the mirror image of its rising one. A start only sets the path of a search, and its result lies within one search step either way.
- Every run prints `transients`, `long_probes` (probes that decided after 6 ns) and `window_edges` (searches or delays that ended on an edge of their range).

Every transient starts with q reset by an .ic, because the SR latch's state moves the trip point by about 40 uV through its load on outp and outn. The run is voided if it is not reset. Search transients use a 40 ps maximum step (`probe_step_ps`) and delay transients 20 ps. They used 20 and 10 ps until the changes for CI time. On the extracted cell at ss (nominal and samples 1 to 4 of the default draw) the larger steps left every search figure the same to the last digit and moved the delays by less than 0.4 ps, while the five runs took 30 s against 50 s on two cores. That was measured at ss only. At tt and ff (nominal and samples 1 and 2 of the default draw, `signoff sim signoff/trim_sky130.toml offset --corner tt,ff --samples 2` at commit a38410e, once as committed and once with the probe step set back to 20 ps) two ripple figures moved by about 10 uV, within one search step: 0.1012 to 0.0912 mV at ff sample 2 and 0.1396 to 0.1504 mV at tt without mismatch. Every other figure of those six runs stayed the same to the last digit. On the SG13G2 schematic at tt and ss (nominal and samples 1 to 3) one ripple error moved by 1.7 uV and the rest stayed the same, in 17 s against 24 s. A 50 ps step moved one SG13G2 trip point by a search step and one ripple error by 22 uV, so it was not taken. Every transient runs towards a stop 1 ns past its window and is stopped at the first time point past the window's end, so it never takes a last step to its stop time (see The final time step).

## Checks of the offset bench

- On seed 7301 at ss, sample 5 gives a trip point of 5.5603 mV and psrr of 46.80 dB, the same to the last digit as the bench with a 16 ns window (`--at window_ns=16`) before probes were stopped at the decision, where the earlier bench, which read `out` at the end of a 6 ns window, gave 5.670 mV and 39.77 dB. The other four samples agree too.
- Stopping each probe at its decision left every figure of `signoff sim signoff/trim_sky130.toml offset --corner ss --seed 7301 --samples 5` on the extracted cell the same to the last digit, while the transients of a run fell from 92 to 114 to 56 to 71. Starting the later rising steps from the step before then moved ripple_error_mv by at most 0.014 mV, under one search step, and brought the default draw's runs at ss from 57 to 89 transients to 56 to 66.
- `tests/test_offset_bench.py` runs the bench on copies of the schematic through `signoff sim`. A copy with 600 and 640 fF on fn and fp decides in 11.3 ns at tt and has an offset of -3.53 mV. Its trip point, psrr and ripple error must equal those of a copy of the bench whose probes run through the whole window (24 ns in both runs) within two search steps and 1 dB, and its delay must be measured between 8 and 15 ns. A copy whose latch tail is held off never decides, and its run must fail. The test also holds the nominal run and samples 1 and 2 of the sign-off draw at ss on the schematic within one search step of the figures that the bench gave before these two changes (commit 8589e43).
- The kickback bench's ideal case takes each source resistor to 1 mOhm. Its trip point without mismatch equals the offset bench's at every corner, to the last digit (-0.177, -0.250 and -0.128 mV at tt, ss and ff in the run of the results table).
- The delay was checked once on an earlier sizing. On the schematic at tt, `out` was forced to each rail before the delay transient with an .ic on q. Both starts gave the same rising and falling delays (0.603 and 0.631 ns), and a single decision from reset gave no crossing when `out` already sat at the final rail. The delay of one ss sample was also read off the written waveform outside ngspice, interpolating the VDD/2 crossings, which gave 0.7764 and 0.8743 ns against the bench's 0.776387 and 0.874267 ns. Neither check was repeated on the present sizing.

## The final time step

ngspice's minimum step is 1e-11 of the maximum step, 2e-22 s with the 20 ps step that the bench then used. At the breakpoint where the clock's rise ends, ngspice cuts the step to a tenth and doubles it back to the maximum, so a quiet circuit then steps on 10 ps + k 20 ps after that point. A stop time on that grid is reached a few ULP short, and the last step of about 2.5e-23 s fails with "Timestep too small", which voids the run. On seed 7301 at ss every run failed so with a long window of 23.95 ns (`signoff sim signoff/trim_sky130.toml offset --corner ss --seed 7301 --samples 5 --at long_window_ns=23.95`), and the schematic at tt failed at stop times of 24.31, 24.33 and 24.35 ns.

The bench first placed its stops halfway between grid points, which held only while no event moved the grid. Every transient now runs towards a stop 1 ns past its window and is ended by `stop when time` at the first point past the window's end. The same stop times then end cleanly. The grid moves with the maximum step, and at 40 ps the earlier bench ends cleanly at 23.91 ns too, so the probes' maximum step is a bench parameter (`probe_step_ps`, 40 by default). `tests/test_offset_bench.py` runs a copy whose latch never decides with a probe window of 23.91 ns and a 20 ps step, which puts the undecided probes' stop on the grid, and its log must hold no "Timestep too small". The same run on the benches with the planted patch `tests/faults/probe_runs_to_stop_time.patch`, whose probes run to a stop time at the window's end, must fail with it. In the run of that test at tt the patched benches gave the error 33 times, and the same run with `--at probe_step_ps=40` gave none. A static test in `tests/test_bench_stops.py` requires every transient of the benches to be preceded by a `stop when time` below its stop time. The loop and DAC settling benches are held to it as well, and each now stops at the first point past 11.45 and 17.99 us, after its last reading.

## Slow and cold

At ss, -40 C and 1.62 V the latch resolves an input near its trip point slowly. This corner lies inside the specification's ranges but is not one of its corners, so `signoff/cross_sky130.toml` adds it to the sign-off configuration as ss_cold. With the two windows of 6 and 24 ns, 2 of the 40 samples of the default draw gave no figure (`signoff sim signoff/cross_sky130.toml offset --corner ss_cold -j 2`, 18 min 23 s pinned to two cores). In both of them, samples 26 and 38, the search with VDD held 5 percent low (1.539 V) ended on a probe still undecided after 24 ns whose lower neighbour, two steps away, was undecided too.

We ran sample 26's deck by hand at 1.539 V with an 80 ns clock high phase and read outp, outn, fn and fp. By 8 ns after the clock edge fn and fp have fallen to 0.1 V and the latch reset pair is off. outp and outn then sit together near 0.55 to 0.6 V, and their difference grows with a time constant of 3 to 9 ns. Every probe decided, and the probes nearest the trip point (between -89 and -78 uV at this supply) took longest:

| vdiff (uV) | outp - outn beyond VDD/8 (ns after the clock edge) | Decision |
|---|---|---|
| -101.5 | 27.1 | inn |
| -61.5 | 24.6 | inp |
| -21.5 | 16.8 | inp |
| 2000 | 4.5 | inp |

So the latch is metastable over a band wider than a probe's two-step neighbours at 24 ns, and it is not stuck. The band comes from the latch's balanced point. At ss and -40 C a latch nfet finger (0.5/0.3 um, 0.58 V on gate and drain) has a threshold of 0.72 V and a pfet finger at the same gate voltage and 1.539 V on its source has 0.99 V. Together they need 1.72 V, more than the supply, so both sides of the balanced latch run in weak inversion (17 nA in the nfet finger). At 125 C the two thresholds are 0.57 and 0.68 V. The decision at 10 mV overdrive stays far inside its row (5.52 ns against 20 ns), and in the loop the comparator has a clock high phase of 499 ns to decide.

The bench is mended, and the comparator is kept as it is. A probe may now run for 48 ns after the clock edge (`probe_window_ns`, inside a clock high phase of 52 ns), and only a probe undecided there is judged by its neighbours. Because each probe stops at its decision, the longer window costs only the probes that need it. The decision threshold, the search resolution and the delay transients do not change, and a latch that never decides still fails the run. The figures at ss_cold below come from the command above, before the change and on a copy of the benches that ran an undecided probe once more in a 48 ns window (17 min 46 s), which decides every probe as the present bench does:

| Row | Limit | Two windows, 38 samples | Final window, 40 samples |
|---|---|---|---|
| offset_sigma (mV) | at most 3 | 1.48 (no value from signoff) | 1.51 |
| offset_systematic (mV) | within 1 | 0.360 | 0.360 |
| delay, worst sample (ns) | at most 20 | 5.52 | 5.52 |
| psrr, worst sample (dB) | at least 40 | 46.1 | 45.9 |
| ripple_error, worst sample (mV) | at most 2 | 0.165 | 0.167 |
| ripple_error_late, worst sample (mV) | at most 2 | 0.165 | 0.167 |

The present bench (commit 64bc298) gives all 40 samples too, in 4 min 59 s with `-j 2` on two cores: offset_sigma 1.51 mV, delay 5.52 ns, psrr 45.9 dB and ripple error 0.174 mV at worst (sample 6), the ripple error within one search step of the copy's. The bench of commit 114cd56, with the 48 ns probe window but the earlier time steps, gave the same figures but for the delays (5.5232 against 5.5222 ns) in 10 min 44 s.

The sigma of the 38 samples was taken from the run logs, because signoff gives the row no value while samples are missing. The worst psrr (sample 6) moved by 0.2 dB, because a probe that the neighbours had taken as the trip point now decides in the final window and the search goes on.

At the locked ss corner no probe of that copy needed more than 24 ns. It gave 4663 transients, 1786 of them long, and every figure of the ss column of the results table (`signoff sim` of the offset bench with `--corner ss -j 2`, 16 min 47 s pinned to two cores).

The case stays as the crossing configuration. `signoff sim signoff/cross_sky130.toml offset --corner ss_cold --samples 26` runs samples 1 to 26 of the default draw, in which sample k has the ngspice seed k. That is two thirds of the 40-sample run, too long for the tests.

## Common mode in the supply rows

The supply rows hold the input common mode at the corner's nominal VDD/2, while in the loop both inputs move with VDD. With `--at cm_follows=1` the offset bench lets the common mode follow the DC supply. Both were compared once on the extracted cell with 10 mismatch samples a corner (`signoff sim signoff/trim_sky130.toml offset --corner tt,ss,ff --samples 10 --at cm_follows=0,1`).

| Corner | psrr, worst of 10, fixed (dB) | psrr, worst of 10, following (dB) |
|---|---|---|
| tt | 47.8 | 62.1 |
| ss | 47.3 | 56.3 |
| ff | 48.4 | 61.8 |

The fixed common mode is the harder case at every corner, so the bench keeps it. Without mismatch both give the figure's floor of the search resolution (72 to 74 dB).
