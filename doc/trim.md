# ht_trim

ht_trim is the central block of the trim loop. It holds the comparator (ht_comparator, `doc/comparator.md`) and the divider with its sign circuit (ht_dac, `doc/dac.md`) and nothing else, so every device belongs to one of the two leaves. The transimpedance stage and the counter sit outside it.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V on SKY130, 1.2 V on SG13G2 |
| clk | input | loop clock; the comparator decides on its rising edge |
| inp, inn | input | comparator inputs (target on inp, Vout on inn) |
| out | output | 1 when inp was above inn at the last rising edge of clk |
| b3 | input | sign: 1 sinks the divided current from iout, 0 sources it into iout |
| b2, b1, b0 | input | divider magnitude, b2 is the MSB |
| iref | input | 20 uA from the reference |
| iout | inout | summing node, held at the transimpedance stage's virtual ground |

## Netlist

`haultrim netlist ht_trim --kit KIT` writes the block on both kits. Its subcircuit holds one instance of each leaf (xcomparator, xdac), each port of a leaf on the net of the same name. Both leaf subcircuits follow in the same file, written from their sizing records, so the file can be simulated on its own. ht_trim has no sizing record, and `haultrim/netlist.py` lists it among the blocks that the Makefile builds after the cells with records.

`signoff extract signoff/trim_sky130.toml ht_trim` writes the extracted netlist in about 2 s. It is flat, and the leaves' inner nets carry the instance name in front (xdac_obus, xcomparator_fn).

## Layout

The SKY130 layout is drawn by `haultrim/layout/trim.py`. It reads the two leaf layouts that `make layout` has just built and places them as subcells, unchanged, so each keeps its own guard ring, tap rows and labels.

- **Floorplan.** ht_comparator is on the left and ht_dac on the right, with their bottom edges level. A channel of 3.5 um separates their outermost shapes (the p+ implant of the two guard rings). The build refuses leaves placed closer than 1.27 um, the nwell spacing, which is the widest spacing rule of any layer that the leaves draw.
- **Straps.** The metal2 track that carries a leaf's vdd or vss label is continued into the channel. There it meets a metal3 column of 1 um for that supply, through a via2 bar at each end. The vdd column is nearer the comparator, so the comparator's vss strap and the divider's vdd strap pass in metal2 under the other supply's column. Before Magic runs, the build checks that no strap comes within 0.14 um of other metal2 in a leaf or of the other supply's strap.
- **Ports.** Every port is labelled on metal2 in the top cell, over the leaf's own pin, with vdd and vss at the comparator's pins. The extraction reads net labels from the top cell only, so a label left in a leaf would not name the block's net.

The narrowest part of a strap is the 0.28 um metal2 of the leaf track that it follows. The kit's files on this machine give no current density limit. At 0.65 mA/um, a figure quoted for the kit's metal1 and metal2 outside its files and not checked here, a strap carries about 0.18 mA. The block drew at most 55.4 uA during a search in the loop bench (SKY130 at ss, the divider with its bias from Iref, `doc/dac.md`), and the supply_current row allows it 100 uA.

Both leaves tie vss to the substrate, so LVS would join their vss even with an open strap. To avoid an open strap going unseen, `tests/test_trim.py` follows both straps through metal2, via2 and metal3 on a freshly built GDS, from the comparator's pin to the divider's.

## Results

The figures come from `signoff run signoff/trim_sky130.toml` on the tree of the change that took the divider's bias from Iref, pinned to two cores. drc passed the kit's KLayout deck and Magic's rules on all three cells, and lvs matched every device and port. The figures of the change that added the divider's filtered rail and the comparator's keepers are in brackets.

| Cell | Bounding box (um2) | Wiring (fF) | LVS |
|---|---|---|---|
| ht_comparator | 3687.7 (3687.7) | 446.0 (446.0) | 32 devices (32), 6 ports |
| ht_dac | 13330 (8556.1) | 1768.7 (1164.1) | 68 devices (69), 8 ports |
| ht_trim | 23198 (14889) | 2219.4 (1614.8) | 100 devices (101), 12 ports |

The block measures 126.74 by 183.03 um (126.74 by 117.48 before), 8198 um2 over the 15000 um2 of the area row, a stretch row; the miss stands in `signoff/pending` as `haultrim:area`. The divider grew by its bias from Iref, its four-times larger ladder unit and its doubled rail capacitor, and it sets the block's height. The extracted wiring of ht_trim is 4.7 fF more than that of the two leaves together.

On SG13G2 the block has a netlist but no layout yet, like its leaves, and `signoff/trim_sg13g2.toml` lists it without one.
