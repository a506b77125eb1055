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

Figures from `signoff run signoff/trim_sky130.toml` (extracted ht_trim) and `signoff run signoff/trim_sg13g2.toml` (schematic), both on the tree of commit 27f7020, pinned to two cores each:

| offset_lsb | Final word | clocks | error_lsb SKY130 tt / ss / ff | error_lsb SG13G2 tt / ss / ff |
|---|---|---|---|---|
| -6.7 | 1111 | 9 | 0.290 / 0.274 / 0.318 | 0.344 / 0.243 / 0.443 |
| -2.4 | 1011 | 5 | 0.584 / 0.596 / 0.576 | 0.681 / 0.634 / 0.741 |
| 0.6 | 0001 | 3 | 0.409 / 0.415 / 0.395 | 0.398 / 0.404 / 0.404 |
| 3.3 | 0100 | 6 | 0.711 / 0.707 / 0.740 | 0.698 / 0.699 / 0.703 |
| 6.2 | 0111 | 9 | 0.800 / 0.811 / 0.809 | 0.796 / 0.801 / 0.803 |

Every search ends on the same word and takes the same number of clocks at every corner of both kits, and loop_clocks and loop_error are met everywhere. offset_lsb = 3.3 ends at 0100 with 0.71 LSB on SKY130 at tt (R1), and 6.2 takes 9 clocks (R6). The stretch row supply_current gave 6.9 to 18.4 uA on SKY130 and 6.9 to 23.5 uA on SG13G2, against 100 uA. The fault counter_ignores_flip was caught on both kits by loop_error, in the same runs.

## Model against the co-simulation

`haultrim loopcheck CONFIG FOLDER` compares every run of a loop bench folder of `signoff run` with the model's search on the ideal divider without comparator offset: the word after each of the nine falling edges (held at the final word after done), the clock count and the final word. It takes the targets and corners of every loop row of the configuration and its included limits, and the folder must hold exactly those runs. It exits with 1 when a run disagrees, and with 2 when a run is missing, a run of another target or corner is present, or a run can't be read. `make predictions` runs it on the five locked targets at tt, ss and ff of both sign-off runs, the extracted SKY130 ht_trim and the SG13G2 schematic, so the loop is not simulated again for the comparison. `tests/test_loop_cosim.py` runs the two targets beyond the range, -9 and +9 steps, on the extracted SKY130 block at tt. In the CI run of commit 64bc298 (`doc/budget.md`) all 15 runs of each configuration agree code for code. The comparison itself is tested with a word changed after one edge, after done, unequal clock counts in both orders, a changed final word, missing or garbled figures, folders that are empty, hold a run without a log or are misnamed, and folders that lack a locked run, hold one more target or hold a run of another corner (sf). A folder of one locked run written from the model's own search fails so.
