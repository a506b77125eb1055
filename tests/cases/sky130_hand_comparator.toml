# The hand sizing of the double-tail comparator at 1.8 V (step 1), kept as a test case of the sizer since the record took the sized one.
# W is the width of one finger in um, L in um. A device of "units" > 1 is drawn as that many equal instances.
kit = "sky130"

[device.tail_pre]     # preamplifier tail, clk
type = "n"
w = 1.0
l = 0.5
nf = 1

[device.in_p]         # input device on inp, drain fn
type = "n"
w = 4.0
l = 0.7
nf = 4
units = 2

[device.in_n]         # input device on inn, drain fp
type = "n"
w = 4.0
l = 0.7
nf = 4
units = 2

[device.reset_pre]    # fn and fp to vdd while clk is low
type = "p"
w = 1.0
l = 0.15
nf = 1

[device.tail_latch]   # latch tail, clkb
type = "p"
w = 2.0
l = 0.15
nf = 2

[device.latch_p]      # cross-coupled PMOS
type = "p"
w = 0.5
l = 0.3
nf = 4

[device.latch_n]      # cross-coupled NMOS
type = "n"
w = 0.5
l = 0.3
nf = 4

[device.reset_latch]  # outp and outn to vss while fn and fp are high
type = "n"
w = 0.5
l = 0.5
nf = 4

[device.clk_inv_p]
type = "p"
w = 2.0
l = 0.15
nf = 1

[device.clk_inv_n]
type = "n"
w = 1.0
l = 0.15
nf = 1

[device.sr_p]         # NOR latch, series PMOS
type = "p"
w = 2.0
l = 0.15
nf = 1

[device.sr_n]         # NOR latch, parallel NMOS
type = "n"
w = 0.5
l = 0.15
nf = 1

[device.sr_keep]      # keepers of sr1 and sr2, added to the topology after this sizing; the sizer's model leaves them out
type = "p"
w = 0.5
l = 2.25
nf = 1

[device.buf_p]        # output inverter
type = "p"
w = 2.0
l = 0.15
nf = 1

[device.buf_n]
type = "n"
w = 1.0
l = 0.15
nf = 1
