ht_trim search with the counter co-simulated

* SUPPLY
* One source feeds vdd through 10 Ohm, and the counter's drivers and
* flip-flops draw their current from the far side, beside the block.
* ripple_mv steps the source down at each rising clock edge and back up at
* each falling one.
.param ripple_mv=0
vgnd vss 0 0
vsup vsource vss pulse({vdd} {vdd - ripple_mv*1e-3} 0.5u 1n 1n 0.499u 1u)
rsup vsource vdd 10
vcells vdd vdd_cells 0

* REFERENCE AND SENSOR
* Iref comes from the source, so the block's supply current leaves it out.
* The sensor sinks offset_lsb steps from iout, which puts Vout offset_lsb
* steps above the target at word 0000.
iin vsource iref dc 20u
isensor iout vss dc {offset_lsb*2.5u}

* TRANSIMPEDANCE STAGE
* Vout = VDD/2 - R1 I(into iout), and both comparator inputs see 10 kOhm and
* 1 pF, as in the kickback bench.
vmid mid vss {vdd/2}
eamp vout vss mid iout 1e4
r1 vout iout 10k
rvout vout inn 10k
cvout inn vss 1p
vtarget target vss {vdd/2}
rtarget target inp 10k
ctarget inp vss 1p

* CLOCK AND START
* The clock rises at 0.5 us and falls at every whole microsecond. start_n
* is released at 1.2 us, so the first falling edge of the search is at 2 us.
vclk clk_source vss pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
vstart start_source vss pwl(0 0 1.2u 0 1.201u {vdd})

* COUNTER
* d_cosim takes a vector port most significant bit first.
* The bridge switches at one threshold, VDD/2, like the input of a CMOS
* gate. With a band from 0.3 to 0.7 VDD it first gave the counter an unknown
* level, and on an intermediate sizing by haultrim size dac the locked
* SG13G2 run at -6.7 steps and ff stopped with 'Timestep too small' at
* 7.50032 us, where the rising clock crossed 0.3 VDD, with no node outside the
* rails (doc/loop.md, Runs that stop).
abridge_in [clk_source start_source out] [dclk dstart dcmp] to_digital
.model to_digital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
acounter [dclk dstart dcmp] [dtrim3 dtrim2 dtrim1 dtrim0 ddone] counter
.model counter d_cosim simulation="$ROOT/build/cosim/trim_counter.so"
abridge_out [dtrim3 dtrim2 dtrim1 dtrim0 ddone] [w3 w2 w1 w0 done] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* DRIVERS AND FLIP-FLOPS
* The clock and every bit of the word reach the block through two kit
* inverters, the comparator's output drives one, and each of the four
* flip-flops switches about 10 fF on its clock.
xclka clk_source clkb vdd vss ht_bench_inv
xclkb clkb clk vdd vss ht_bench_inv
xw3a w3 w3b vdd vss ht_bench_inv
xw3b w3b b3 vdd vss ht_bench_inv
xw2a w2 w2b vdd vss ht_bench_inv
xw2b w2b b2 vdd vss ht_bench_inv
xw1a w1 w1b vdd vss ht_bench_inv
xw1b w1b b1 vdd vss ht_bench_inv
xw0a w0 w0b vdd vss ht_bench_inv
xw0b w0b b0 vdd vss ht_bench_inv
xcmp out outb vdd vss ht_bench_inv
xff3 clk ff3 vdd vss ht_bench_inv
xff2 clk ff2 vdd vss ht_bench_inv
xff1 clk ff1 vdd vss ht_bench_inv
xff0 clk ff0 vdd vss ht_bench_inv
cff3 ff3 vss 10f
cff2 ff2 vss 10f
cff1 ff1 vss 10f
cff0 ff0 vss 10f

* INTEGRATION
* In the comparator's SR latch, sr1 and sr2 floated between two PMOS that
* were both off, and SG13G2 runs failed with 'Timestep too small' just after
* a clock edge. Keepers in the comparator now hold both nodes, and the
* transient uses Gear's method and a shunt from every node to ground. Runs
* still stopped, with no node outside the rails, just after a clock edge
* when the last step had grown to 2 ns, so the transient's largest step is
* 1 ns. Once the divider took its bias from Iref, one more run stopped at a
* falling edge with the shunt at 1 TOhm, so it is 10 GOhm: 0.13 nA at
* 1.32 V, 5e-5 of a step. Once haultrim size dac sized the bus amplifier,
* the locked SG13G2 run at -6.7 steps and ss stopped 0.41 ns into the falling
* clock edge at 5 us, with no node outside the rails and no node of the block
* moving faster than 0.2 mV a nanosecond; with the absolute current tolerance
* at 0.1 pA in place of ngspice's 1 pA it runs to the end, as it does with a
* 0.5 ns step or a relative tolerance of 1e-4. The tolerance is tightened,
* not eased, and the run time stays the same (doc/loop.md, Runs that stop).
.option method=gear rshunt=1e10 abstol=1e-13

* BLOCK
xdut vdd_cells vss clk inp inn out b3 b2 b1 b0 iref iout ht_trim

.control
stop when time > 11.45u
tran 2n 11.5u 0 1n
let half = v(mid)[0]
let last = length(time) - 1

* FIGURES
* clocks counts the falling edges after the release of start_n up to the one
* that asserts done. The word and the error are read at the end, 1.45 us
* after the last possible change and before the next rising edge.
meas tran t_done when v(done)=$&half rise=1
let clocks = 0
let edge = 2
while edge < 12
  if edge*1e-6 lt t_done
    let clocks = clocks + 1
  end
  let edge = edge + 1
end
let error_lsb = abs(v(vout)[last] - v(target)[last])/25e-3
let code = 8*(v(b3)[last] gt half) + 4*(v(b2)[last] gt half) + 2*(v(b1)[last] gt half) + (v(b0)[last] gt half)
meas tran idd avg i(vcells) from=1.2u to=t_done
let idd_ua = idd*1e6

* WORDS
* The word after each falling edge of the search, read 0.3 us after it, for
* the comparison with the loop model.
let edge = 2
while edge < 11
  let t_word = edge*1e-6 + 0.3e-6
  meas tran level3 find v(b3) at=$&t_word
  meas tran level2 find v(b2) at=$&t_word
  meas tran level1 find v(b1) at=$&t_word
  meas tran level0 find v(b0) at=$&t_word
  let word = 8*(level3 gt half) + 4*(level2 gt half) + 2*(level1 gt half) + (level0 gt half)
  let index = edge - 1
  echo "word_$&index = $&word"
  let edge = edge + 1
end

echo "clocks = $&clocks"
echo "error_lsb = $&error_lsb"
echo "code = $&code"
echo "idd_ua = $&idd_ua"
.endc
.end
