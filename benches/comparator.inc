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
* A probe may run for probe_window_ns after the clock edge and stops once the
* latch has decided. At ss, -40 C and VDD 5 percent low the balanced latch runs
* in weak inversion, and probes 20 to 60 uV from the trip point decided 17 to
* 27 ns after the edge, so the window is twice the 24 ns that a decision at the
* delay limit needs. A delay transient runs for window_ns after its second
* edge, and once more for long_window_ns when out has not crossed by then.
.param window_ns=6 long_window_ns=24 probe_window_ns=48
.csparam short_window = {window_ns*1e-9}
.csparam long_window = {long_window_ns*1e-9}
.csparam probe_window = {probe_window_ns*1e-9}

* PROBE STEP
* The maximum step of a probe's transient. ngspice's step grid in a quiet
* circuit follows from it, and so do the stop times that fall on that grid.
.param probe_step_ps=40
.csparam probe_step = {probe_step_ps*1e-12}
