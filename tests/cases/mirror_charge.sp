* Mirror gate charge at one step, tests/cases/dac_measured.json (charge). The model lines that signoff sim
* writes at the top of a SKY130 deck at tt (the .param, .include, .option and .temp lines) go before this
* part and are left out here, because they name the kit's files by their path on the machine.
* mirror gate charge at one step: 2.5 uA into the diode of two units of 8/8 um with two output units at 0.9 V
vgnd vss 0 0
vhold out vss 0.9
iin 0 g pwl(0 0 1n 2.5u)
xmi_0 g g vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1
xmi_1 g g vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1
xmo_0 out g vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1
xmo_1 out g vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1
.ic v(g)=0
.control
tran 0.5n 2u uic
let iout = -i(vhold)
meas tran vfinal find v(g) at=1.99u
meas tran ifinal find iout at=1.99u
let v90 = 0.9*vfinal
let i90 = 0.9*ifinal
meas tran t_v90 when v(g)=$&v90 rise=1
meas tran t_i90 when iout=$&i90 rise=1
.endc
.end
