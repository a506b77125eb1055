* ht_comparator (sky130), written by haultrim.netlist from sizing/sky130/ht_comparator.toml; do not edit
.subckt ht_comparator vdd vss clk inp inn out
xmtp tail clk vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
xminp_0 fn inp tail vss sky130_fd_pr__nfet_01v8 W=20 L=0.75 nf=4
xminp_1 fn inp tail vss sky130_fd_pr__nfet_01v8 W=20 L=0.75 nf=4
xminp_2 fn inp tail vss sky130_fd_pr__nfet_01v8 W=20 L=0.75 nf=4
xminp_3 fn inp tail vss sky130_fd_pr__nfet_01v8 W=20 L=0.75 nf=4
xminn_0 fp inn tail vss sky130_fd_pr__nfet_01v8 W=20 L=0.75 nf=4
xminn_1 fp inn tail vss sky130_fd_pr__nfet_01v8 W=20 L=0.75 nf=4
xminn_2 fp inn tail vss sky130_fd_pr__nfet_01v8 W=20 L=0.75 nf=4
xminn_3 fp inn tail vss sky130_fd_pr__nfet_01v8 W=20 L=0.75 nf=4
xmrp1 fn clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
xmrp2 fp clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
xmtl ltail clkb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2
xmlp1 outn outp ltail vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=4
xmlp2 outp outn ltail vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=4
xmln1 outn outp vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=4
xmln2 outp outn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=4
xmrl1 outp fn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=4
xmrl2 outn fp vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=4
xmcip clkb clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
xmcin clkb clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
xmsp1a sr1 outn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
xmsp1b q qb sr1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
xmsn1a q outn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
xmsn1b q qb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
xmsp2a sr2 outp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
xmsp2b qb q sr2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
xmsn2a qb outp vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
xmsn2b qb q vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
xmkp1 sr1 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=2.25 nf=1
xmkp2 sr2 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=2.25 nf=1
xmbp out qb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
xmbn out qb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
.ends
