* ht_dac (sky130), written by haultrim.netlist from sizing/sky130/ht_dac.toml; do not edit
.subckt ht_dac vdd vss b3 b2 b1 b0 iref iout
xmu2 m2 vss n0 vddf sky130_fd_pr__pfet_01v8 W=36 L=1 nf=4
xmo2 obus b2x m2 vddf sky130_fd_pr__pfet_01v8 W=36 L=1 nf=4
xmd2 dbus b2y m2 vddf sky130_fd_pr__pfet_01v8 W=36 L=1 nf=4
xms1 n1 vss n0 vddf sky130_fd_pr__pfet_01v8 W=36 L=1 nf=4
xmu1 m1 vss n1 vddf sky130_fd_pr__pfet_01v8 W=36 L=1 nf=4
xmo1 obus b1x m1 vddf sky130_fd_pr__pfet_01v8 W=36 L=1 nf=4
xmd1 dbus b1y m1 vddf sky130_fd_pr__pfet_01v8 W=36 L=1 nf=4
xms0 n2 vss n1 vddf sky130_fd_pr__pfet_01v8 W=36 L=1 nf=4
xmu0 m0 vss n2 vddf sky130_fd_pr__pfet_01v8 W=36 L=1 nf=4
xmo0 obus b0x m0 vddf sky130_fd_pr__pfet_01v8 W=36 L=1 nf=4
xmd0 dbus b0y m0 vddf sky130_fd_pr__pfet_01v8 W=36 L=1 nf=4
xmut mt vss n2 vddf sky130_fd_pr__pfet_01v8 W=36 L=1 nf=4
xmlt dbus vss mt vddf sky130_fd_pr__pfet_01v8 W=36 L=1 nf=4
xmxl_0 vddf vddf vddf vddf sky130_fd_pr__pfet_01v8 W=36 L=1 nf=4
xmxl_1 vddf vddf vddf vddf sky130_fd_pr__pfet_01v8 W=36 L=1 nf=4
xmco ocas vcas obus vddf sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=4
xmcd vss damp dbus vddf sky130_fd_pr__pfet_01v8 W=160 L=0.15 nf=16
xmai1 aload dbus atail vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4
xmai2 afirst obus atail vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4
xmal1 aload aload vddf vddf sky130_fd_pr__pfet_01v8 W=2 L=1 nf=2
xmal2 afirst aload vddf vddf sky130_fd_pr__pfet_01v8 W=2 L=1 nf=2
xmat atail rin vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
xmao damp afirst vddf vddf sky130_fd_pr__pfet_01v8 W=8 L=1 nf=4
xmak damp rin vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1
xcac damp afirst sky130_fd_pr__cap_mim_m3_1 W=15 L=10
xmric iref iref rin vss sky130_fd_pr__nfet_01v8 W=64 L=0.15 nf=8
xmri rin rin vss vss sky130_fd_pr__nfet_01v8 W=32 L=2 nf=4
xmrnc vbp iref rcopy vss sky130_fd_pr__nfet_01v8 W=64 L=0.15 nf=8
xmrn rcopy rin vss vss sky130_fd_pr__nfet_01v8 W=32 L=2 nf=4
xmrp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=2 nf=4
xmrs n0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=31.2 L=2 nf=4
xmrk vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=4 nf=4
xmvs vrep vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
xmvd vss vmar vrep vddf sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=2
xmvo vcas vcas vrep vddf sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=4
xmvn vcas rin vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
xmmf vdd rin vmar vss sky130_fd_pr__nfet_01v8 W=32 L=1 nf=8
xmms vmar rin vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
xmspo iout b3y ocas vddf sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=3
xmsno iout b3x ocas vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3
xmspm mdio b3x ocas vddf sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=3
xmsnm mdio b3y ocas vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3
xmmoff mdio b3x vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
xmmi_0 mdio mdio vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1
xmmi_1 mdio mdio vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1
xmmo_0 iout mdio vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1
xmmo_1 iout mdio vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1
xmxm_0 vss vss vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1
xmxm_1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1
xmrf vddf vss vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
xmcf_0 vss vddf vss vss sky130_fd_pr__nfet_01v8 W=80 L=5 nf=4
xmcf_1 vss vddf vss vss sky130_fd_pr__nfet_01v8 W=80 L=5 nf=4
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
