# Hand sizing of ht_dac on sg13g2, with the bias from Iref and the bus amplifier chosen in ngspice runs (doc/dac.md, Bias from Iref).
# It was the committed record of ht_dac until haultrim size dac wrote the present one; the measured cases of tests/cases/dac_measured.json without a "record" key were taken on it.
# W is the width of one finger in um, L in um. A device of "units" > 1 is drawn as that many equal instances.
# Every ladder role is one unit of the same size, and the record keeps them apart so that a fault can plant one.
kit = "sg13g2"

[device.leg2_upper]   # MSB 2M leg, upper unit
type = "p"
w = 4
l = 0.8
nf = 1

[device.leg2_out]     # MSB 2M leg, switch to the output bus
type = "p"
w = 4
l = 0.8
nf = 1

[device.leg2_dump]    # MSB 2M leg, switch to the dump bus
type = "p"
w = 4
l = 0.8
nf = 1

[device.series_1]     # series unit from iref to n1
type = "p"
w = 4
l = 0.8
nf = 1

[device.leg1_upper]   # b1 2M leg, upper unit
type = "p"
w = 4
l = 0.8
nf = 1

[device.leg1_out]     # b1 2M leg, switch to the output bus
type = "p"
w = 4
l = 0.8
nf = 1

[device.leg1_dump]    # b1 2M leg, switch to the dump bus
type = "p"
w = 4
l = 0.8
nf = 1

[device.series_0]     # series unit from n1 to n2
type = "p"
w = 4
l = 0.8
nf = 1

[device.leg0_upper]   # LSB 2M leg, upper unit
type = "p"
w = 4
l = 0.8
nf = 1

[device.leg0_out]     # LSB 2M leg, switch to the output bus
type = "p"
w = 4
l = 0.8
nf = 1

[device.leg0_dump]    # LSB 2M leg, switch to the dump bus
type = "p"
w = 4
l = 0.8
nf = 1

[device.term_upper]   # termination leg, upper unit
type = "p"
w = 4
l = 0.8
nf = 1

[device.term_lower]   # termination leg, lower unit to the dump bus
type = "p"
w = 4
l = 0.8
nf = 1

[device.ladder_dummy] # off dummies at the ends of the ladder row
type = "p"
w = 4
l = 0.8
nf = 1
units = 2

[device.amp_in]       # amplifier input pair
type = "n"
w = 8
l = 4
nf = 1

[device.amp_load]     # amplifier mirror load
type = "p"
w = 8
l = 2
nf = 2

[device.amp_tail]     # amplifier tail, a copy of Iref
type = "n"
w = 8
l = 8
nf = 1

[device.amp_out]      # amplifier second stage
type = "p"
w = 4
l = 2
nf = 1
units = 8

[device.amp_sink]     # amplifier second-stage sink, a copy of Iref
type = "n"
w = 8
l = 8
nf = 2

[device.amp_comp]     # Miller capacitor (MIM), w and l of its plate
type = "c"
w = 10
l = 10
nf = 1

[device.ref_in_cas]   # NMOS diode over the reference diode
type = "n"
w = 4
l = 1
nf = 4

[device.ref_in]       # NMOS diode that takes Iref
type = "n"
w = 8
l = 8
nf = 8

[device.ref_copy_cas] # cascode of the copy into vbp, gate at iref
type = "n"
w = 4
l = 1
nf = 4

[device.ref_copy]     # NMOS copy of Iref into the PMOS diode
type = "n"
w = 8
l = 8
nf = 8

[device.ref_p]        # PMOS diode of vbp
type = "p"
w = 16
l = 4
nf = 8

[device.ref_feed]     # PMOS copy of Iref into n0, the ladder's top
type = "p"
w = 16
l = 4
nf = 8

[device.ref_cap]      # PMOS capacitor from vbp to vdd
type = "p"
w = 8
l = 4
nf = 4

[device.rep_source]   # PMOS copy that feeds the replica node vrep
type = "p"
w = 16
l = 4
nf = 2

[device.rep_dump]     # replica of the dump device, gate at vmar
type = "p"
w = 10
l = 0.13
nf = 1

[device.rep_out]      # replica of the output device, diode from vrep to vcas
type = "p"
w = 10
l = 0.13
nf = 4

[device.rep_sink]     # NMOS copy that draws the output replica's current
type = "n"
w = 8
l = 8
nf = 1

[device.margin_follower]# wide NMOS follower from vdd to vmar, gate at rin
type = "n"
w = 4
l = 1
nf = 8

[device.margin_sink]  # NMOS copy of Iref under the follower
type = "n"
w = 8
l = 8
nf = 1

[device.mirror_in]    # mirror diode
type = "n"
w = 4
l = 10
nf = 1
units = 2

[device.mirror_out]   # mirror output
type = "n"
w = 4
l = 10
nf = 1
units = 2

[device.mirror_dummy] # off dummies of the mirror
type = "n"
w = 4
l = 10
nf = 1
units = 2

[device.cg_out]       # common-gate device of the output bus, gate at vcas
type = "p"
w = 10
l = 0.13
nf = 4

[device.cg_dump]      # common-gate device of the dump bus, gate driven by the amplifier
type = "p"
w = 10
l = 0.13
nf = 8

[device.sign_p]       # sign switches, PMOS half of each transmission gate
type = "p"
w = 4
l = 0.13
nf = 1

[device.sign_n]       # sign switches, NMOS half
type = "n"
w = 2
l = 0.13
nf = 1

[device.mirror_off]   # holds the mirror off while b3 = 0
type = "n"
w = 0.5
l = 0.13
nf = 1

[device.buf_p]        # code buffers, PMOS
type = "p"
w = 1
l = 0.13
nf = 1

[device.buf_n]        # code buffers, NMOS
type = "n"
w = 0.5
l = 0.13
nf = 1

[device.filter_res]   # PMOS with its gate at vss, from vdd to the filtered rail vddf
type = "p"
w = 4
l = 2
nf = 1

[device.filter_cap]   # NMOS capacitor from vddf to vss, which holds the rail through a supply step
type = "n"
w = 10
l = 5
nf = 4
units = 2
