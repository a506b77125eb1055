* ht_dac (sg13g2), written by haultrim.netlist from sizing/sg13g2/ht_dac.toml; do not edit
.subckt ht_dac vdd vss b3 b2 b1 b0 iref iout
xmu2 m2 vss n0 vddf sg13_lv_pmos w=2u l=0.5u ng=1
xmo2 obus b2x m2 vddf sg13_lv_pmos w=2u l=0.5u ng=1
xmd2 dbus b2y m2 vddf sg13_lv_pmos w=2u l=0.5u ng=1
xms1 n1 vss n0 vddf sg13_lv_pmos w=2u l=0.5u ng=1
xmu1 m1 vss n1 vddf sg13_lv_pmos w=2u l=0.5u ng=1
xmo1 obus b1x m1 vddf sg13_lv_pmos w=2u l=0.5u ng=1
xmd1 dbus b1y m1 vddf sg13_lv_pmos w=2u l=0.5u ng=1
xms0 n2 vss n1 vddf sg13_lv_pmos w=2u l=0.5u ng=1
xmu0 m0 vss n2 vddf sg13_lv_pmos w=2u l=0.5u ng=1
xmo0 obus b0x m0 vddf sg13_lv_pmos w=2u l=0.5u ng=1
xmd0 dbus b0y m0 vddf sg13_lv_pmos w=2u l=0.5u ng=1
xmut mt vss n2 vddf sg13_lv_pmos w=2u l=0.5u ng=1
xmlt dbus vss mt vddf sg13_lv_pmos w=2u l=0.5u ng=1
xmxl_0 vddf vddf vddf vddf sg13_lv_pmos w=2u l=0.5u ng=1
xmxl_1 vddf vddf vddf vddf sg13_lv_pmos w=2u l=0.5u ng=1
xmco ocas vcas obus vddf sg13_lv_pmos w=64u l=0.18u ng=8
xmcd vss damp dbus vddf sg13_lv_pmos w=128u l=0.13u ng=16
xmai1 aload dbus atail vss sg13_lv_nmos w=4u l=0.5u ng=4
xmai2 afirst obus atail vss sg13_lv_nmos w=4u l=0.5u ng=4
xmal1 aload aload vddf vddf sg13_lv_pmos w=2u l=0.5u ng=2
xmal2 afirst aload vddf vddf sg13_lv_pmos w=2u l=0.5u ng=2
xmat atail rin vss vss sg13_lv_nmos w=8u l=8u ng=1
xmao damp afirst vddf vddf sg13_lv_pmos w=8u l=0.5u ng=4
xmak damp rin vss vss sg13_lv_nmos w=16u l=8u ng=2
xcac damp afirst cap_cmim w=13u l=13u
xmric iref iref rin vss sg13_lv_nmos w=16u l=1u ng=4
xmri rin rin vss vss sg13_lv_nmos w=64u l=8u ng=8
xmrnc vbp iref rcopy vss sg13_lv_nmos w=16u l=1u ng=4
xmrn rcopy rin vss vss sg13_lv_nmos w=64u l=8u ng=8
xmrp vbp vbp vdd vdd sg13_lv_pmos w=128u l=4u ng=8
xmrs n0 vbp vdd vdd sg13_lv_pmos w=128u l=4u ng=8
xmrk vdd vbp vdd vdd sg13_lv_pmos w=32u l=4u ng=4
xmvs vrep vbp vdd vdd sg13_lv_pmos w=32u l=4u ng=2
xmvd vss vmar vrep vddf sg13_lv_pmos w=16u l=0.13u ng=2
xmvo vcas vcas vrep vddf sg13_lv_pmos w=64u l=0.18u ng=8
xmvn vcas rin vss vss sg13_lv_nmos w=8u l=8u ng=1
xmmf vdd rin vmar vss sg13_lv_nmos w=32u l=1u ng=8
xmms vmar rin vss vss sg13_lv_nmos w=8u l=8u ng=1
xmspo iout b3y ocas vddf sg13_lv_pmos w=8u l=0.13u ng=2
xmsno iout b3x ocas vss sg13_lv_nmos w=4u l=0.13u ng=2
xmspm mdio b3x ocas vddf sg13_lv_pmos w=8u l=0.13u ng=2
xmsnm mdio b3y ocas vss sg13_lv_nmos w=4u l=0.13u ng=2
xmmoff mdio b3x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmmi_0 mdio mdio vss vss sg13_lv_nmos w=6u l=10u ng=1
xmmi_1 mdio mdio vss vss sg13_lv_nmos w=6u l=10u ng=1
xmmo_0 iout mdio vss vss sg13_lv_nmos w=6u l=10u ng=1
xmmo_1 iout mdio vss vss sg13_lv_nmos w=6u l=10u ng=1
xmxm_0 vss vss vss vss sg13_lv_nmos w=6u l=10u ng=1
xmxm_1 vss vss vss vss sg13_lv_nmos w=6u l=10u ng=1
xmrf vddf vss vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xmcf_0 vss vddf vss vss sg13_lv_nmos w=40u l=5u ng=4
xmcf_1 vss vddf vss vss sg13_lv_nmos w=40u l=5u ng=4
xmb3pa b3x b3 vddf vddf sg13_lv_pmos w=1u l=0.13u ng=1
xmb3na b3x b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmb3pb b3y b3x vddf vddf sg13_lv_pmos w=1u l=0.13u ng=1
xmb3nb b3y b3x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmb2pa b2x b2 vddf vddf sg13_lv_pmos w=1u l=0.13u ng=1
xmb2na b2x b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmb2pb b2y b2x vddf vddf sg13_lv_pmos w=1u l=0.13u ng=1
xmb2nb b2y b2x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmb1pa b1x b1 vddf vddf sg13_lv_pmos w=1u l=0.13u ng=1
xmb1na b1x b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmb1pb b1y b1x vddf vddf sg13_lv_pmos w=1u l=0.13u ng=1
xmb1nb b1y b1x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmb0pa b0x b0 vddf vddf sg13_lv_pmos w=1u l=0.13u ng=1
xmb0na b0x b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmb0pb b0y b0x vddf vddf sg13_lv_pmos w=1u l=0.13u ng=1
xmb0nb b0y b0x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
