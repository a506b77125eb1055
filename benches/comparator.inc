* SUPPLY
vgnd vss 0 0
vsup vnom vss {vdd}
vrip vdd vnom pulse(0 0 0 100p 100p 1u 2u)

* CLOCK
* The high level follows vdd, as it would from a clock buffer on the same rail.
vphase phase vss pulse(0 1 0.3n 100p 100p 10n 20n)
bclk clk vss v = v(phase, vss) * v(vdd, vss)

* COMPARATOR
xdut vdd vss clk inp inn out ht_comparator
* The latch's differential output as one node, because ngspice's stop
* condition takes a single vector. The source draws no current from the cell.
edecision decision vss xdut.outp xdut.outn 1
cload out vss 10f

* Every transient starts with the SR latch reset (out low). The load of the
* latch on outp and outn depends on its state, and moves the trip point by
* about 40 uV, so a state left to the operating point would add that much noise.
.ic v(xdut.q)=0

* DECISION WINDOWS
* A probe is first simulated for window_ns after the clock edge, and once more
* for long_window_ns when the latch has not decided by then.
.param window_ns=6 long_window_ns=24
.csparam short_window = {window_ns*1e-9}
.csparam long_window = {long_window_ns*1e-9}
