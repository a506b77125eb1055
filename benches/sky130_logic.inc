* Inverter of the loop bench's drivers and counter load, from SKY130 devices.
.subckt ht_bench_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
.ends
