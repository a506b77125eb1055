* Inverter of the loop bench's drivers and counter load, from SG13G2 devices.
.subckt ht_bench_inv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends
