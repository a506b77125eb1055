* ht_comparator (sg13g2), written by haultrim.netlist from sizing/sg13g2/ht_comparator.toml; do not edit
.subckt ht_comparator vdd vss clk inp inn out
xmtp tail clk vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xminp_0 fn inp tail vss sg13_lv_nmos w=4u l=0.5u ng=4
xminp_1 fn inp tail vss sg13_lv_nmos w=4u l=0.5u ng=4
xminp_2 fn inp tail vss sg13_lv_nmos w=4u l=0.5u ng=4
xminp_3 fn inp tail vss sg13_lv_nmos w=4u l=0.5u ng=4
xminn_0 fp inn tail vss sg13_lv_nmos w=4u l=0.5u ng=4
xminn_1 fp inn tail vss sg13_lv_nmos w=4u l=0.5u ng=4
xminn_2 fp inn tail vss sg13_lv_nmos w=4u l=0.5u ng=4
xminn_3 fp inn tail vss sg13_lv_nmos w=4u l=0.5u ng=4
xmrp1 fn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmrp2 fp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmtl ltail clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmlp1 outn outp ltail vdd sg13_lv_pmos w=2u l=0.26u ng=4
xmlp2 outp outn ltail vdd sg13_lv_pmos w=2u l=0.26u ng=4
xmln1 outn outp vss vss sg13_lv_nmos w=2u l=0.26u ng=4
xmln2 outp outn vss vss sg13_lv_nmos w=2u l=0.26u ng=4
xmrl1 outp fn vss vss sg13_lv_nmos w=2u l=0.43u ng=4
xmrl2 outn fp vss vss sg13_lv_nmos w=2u l=0.43u ng=4
xmcip clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmcin clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmsp1a sr1 outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmsp1b q qb sr1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmsn1a q outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsn1b q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsp2a sr2 outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmsp2b qb q sr2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmsn2a qb outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsn2b qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmkp1 sr1 vss vdd vdd sg13_lv_pmos w=0.5u l=1.95u ng=1
xmkp2 sr2 vss vdd vdd sg13_lv_pmos w=0.5u l=1.95u ng=1
xmbp out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmbn out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends
