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

When clk rises the clocked tail (mtp) turns on and the input pair discharges fn and fp. The side with the higher gate voltage discharges faster. When inp is the higher input, fn falls first, mrl1 releases outp first, and the cross-coupled latch (mlp1, mlp2, mln1, mln2, fed by mtl) regenerates to outp = 1. The NOR latch then sets q, and the output inverter drives `out` from qb.

The offset is set by the input pair, with the latch reset pair and the latch divided by the preamplifier's integrating gain. So the input pair carries most of the area.

## Hand sizing

The sizes are in `sizing/sky130/ht_comparator.toml`. They come from a short hand calculation on operating points of the kit's models at tt, 27 C, made by `doc/handcalc/comparator_devices.py`.

| Device | W/L (um) | Why |
|---|---|---|
| input pair (in_p, in_n) | 2 x 8/0.7 a side, 4 fingers a unit | pair mismatch below 2 mV sigma |
| preamplifier tail (tail_pre) | 8/0.15 | carries the pair's current with little drop |
| latch reset pair (reset_latch) | 2/0.5 | second-stage input, its mismatch is divided by the preamplifier gain |
| latch pairs (latch_n, latch_p) | 2/0.3 | regeneration well under a nanosecond |
| preamplifier reset, clock inverter, NOR latch, output inverter | minimum length | digital |

Offset. At a gate voltage of 0.75 V, where the input pair sits once the tail node has risen, one unit of 8/0.7 carries 35.9 uA with gm/ID of 11.7 1/V. A Monte Carlo of 100 pairs of two such units a side (seed 11, the kit's tt_mm section) gives sigma(dI/I) of 1.88 percent, which is 1.60 mV of gate voltage. The latch reset pair (2/0.5) has an area 11 times smaller, so its own mismatch is about 5 mV. The preamplifier's integrating gain, about gm/ID times the threshold of the reset pair over two (11.7 x 0.64 / 2, so 3.7), divides it to 1.4 mV. The budget of 2 mV sigma is therefore met only loosely on paper, and the Monte Carlo of the bench decides.

Delay. Each side of the preamplifier carries about 72 uA into roughly 40 fF on fn or fp, so the node falls the 1.2 V to the reset pair's threshold in about 0.7 ns. The latch devices give gm of about 0.3 mS into 15 fF, a time constant of 50 ps, so regeneration from a few millivolts to the rail takes well under 1 ns. With the NOR latch and buffer the decision should take 1 to 2 ns at tt, far below the 20 ns limit, and a few times that at ss, 1.62 V, 125 C.
