* ht_dac (sky130), written by haultrim.netlist from sizing/sky130/ht_dac.toml; do not edit
.subckt ht_dac vdd vss b3 b2 b1 b0 iref iout
xmu2 m2 vss iref vddf sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4
xmo2 obus b2x m2 vddf sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4
xmd2 dbus b2y m2 vddf sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4
xms1 n1 vss iref vddf sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4
xmu1 m1 vss n1 vddf sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4
xmo1 obus b1x m1 vddf sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4
xmd1 dbus b1y m1 vddf sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4
xms0 n2 vss n1 vddf sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4
xmu0 m0 vss n2 vddf sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4
xmo0 obus b0x m0 vddf sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4
xmd0 dbus b0y m0 vddf sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4
xmut mt vss n2 vddf sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4
xmlt dbus vss mt vddf sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4
xmxl_0 vddf vddf vddf vddf sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4
xmxl_1 vddf vddf vddf vddf sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4
xmco ocas vcas obus vddf sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=4
xmcd vss damp dbus vddf sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=8
xmai1 aload dbus atail vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1
xmai2 afirst obus atail vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1
xmal1 aload aload vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
xmal2 afirst aload vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
xmat atail vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
xmao_0 damp afirst vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
xmao_1 damp afirst vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
xmao_2 damp afirst vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
xmao_3 damp afirst vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
xmao_4 damp afirst vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
xmao_5 damp afirst vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
xmao_6 damp afirst vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
xmao_7 damp afirst vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
xmak_0 damp vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
xmak_1 damp vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
xmak_2 damp vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
xmak_3 damp vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
xcac damp afirst sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xmbs1 vbn vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=8 nf=1
xmbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
xmbs2 vcas vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=8 nf=1
xmbc vcas vdd vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1
xmspo iout b3y ocas vddf sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1
xmsno iout b3x ocas vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xmspm mdio b3x ocas vddf sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1
xmsnm mdio b3y ocas vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xmmoff mdio b3x vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
xmmi_0 mdio mdio vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 nf=1
xmmi_1 mdio mdio vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 nf=1
xmmo_0 iout mdio vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 nf=1
xmmo_1 iout mdio vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 nf=1
xmxm_0 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 nf=1
xmxm_1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 nf=1
xmrf vddf vss vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
xmcf_0 vss vddf vss vss sky130_fd_pr__nfet_01v8 W=40 L=5 nf=4
xmcf_1 vss vddf vss vss sky130_fd_pr__nfet_01v8 W=40 L=5 nf=4
xmb3pa b3x b3 vddf vddf sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
xmb3na b3x b3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
xmb3pb b3y b3x vddf vddf sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
xmb3nb b3y b3x vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
xmb2pa b2x b2 vddf vddf sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
xmb2na b2x b2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
xmb2pb b2y b2x vddf vddf sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
xmb2nb b2y b2x vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
xmb1pa b1x b1 vddf vddf sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
xmb1na b1x b1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
xmb1pb b1y b1x vddf vddf sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
xmb1nb b1y b1x vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
xmb0pa b0x b0 vddf vddf sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
xmb0na b0x b0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
xmb0pb b0y b0x vddf vddf sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
xmb0nb b0y b0x vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
.ends
