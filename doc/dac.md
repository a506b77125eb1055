# ht_dac

ht_dac divides the reference current Iref (20 uA, sourced into `iref`) in eighths with a 3-bit PMOS M-2M ladder and adds the result to the summing node `iout` with either sign. The step is Iref/8 (2.5 uA) and full scale 7 Iref/8 (17.5 uA). The ladder follows Bult and Geelen, as the offset calibration scheme of "Offset and gain calibration circuit for MIM-ISFET devices" (Sect. 5.1) does.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V on SKY130, 1.2 V on SG13G2 |
| b3 | input | sign: 1 sinks the divided current from iout, 0 sources it into iout |
| b2, b1, b0 | input | magnitude, b2 is the MSB |
| iref | input | 20 uA from the reference |
| iout | inout | summing node, held at VDD/2 by the transimpedance stage |

## Circuit

The topology is written in `haultrim/netlist.py` and the sizes in `sizing/KIT/ht_dac.toml`.

- **Ladder.** Every ladder device is one unit, with its gate at vss and its bulk at the filtered rail vddf (below). A PMOS copy of Iref feeds the top node n0, each node has a 2M leg (an upper unit over a pair of switch units) and a series unit to the next node, and the last node ends in a termination leg of two units to the dump bus. A switch unit is on with its gate at vss, like every ladder gate, and off at vdd. The division is then exact in any region of operation, as long as the output bus (obus) and the dump bus (dbus) sit at the same potential.
- **Bus devices.** obus leaves through a PMOS common-gate device whose gate is at vcas, and dbus through a second one whose gate (damp) is driven by the bus amplifier.
- **Bus amplifier.** A two-stage amplifier makes dbus follow obus: an NMOS pair with a PMOS mirror load, then a PMOS common-source stage with an NMOS sink, compensated by a MIM capacitor between the two stages' outputs. Its tail (2.5 uA) and sink (5 uA) are copies of Iref, and its load and second stage sit on the filtered rail. `haultrim size dac` sizes it (doc/sizing.md, Divider sizing): on SKY130 a pair of four fingers of 2/0.5 um, a load of two fingers of 1/1 um, a second stage of eight fingers of 2/0.5 um and a 10 by 10 um capacitor; on SG13G2 a pair of four fingers of 1/0.5 um, a load of two fingers of 1/0.5 um, a second stage of four fingers of 2/0.5 um and a 13 by 13 um capacitor.
- **Sign circuit.** With b3 = 0 a transmission gate passes the output bus current into iout. With b3 = 1 a second one passes it into the diode of a 1:1 NMOS mirror, whose output sinks the same current from iout, and an NMOS holds the mirror's gate at vss while b3 = 0.
- **Bias from Iref.** iref ends in an NMOS diode (ref_in, gate rin) with a second diode over it, and every bias current is a copy of it. One cascoded NMOS copy feeds a PMOS diode (vbp, held to vdd by a PMOS capacitor), whose PMOS copy sources 20 uA into n0. vcas comes from a replica of the bus devices: a PMOS copy feeds vrep, which a replica of the dump device with its gate at vmar holds where the output bus stands at codes -1 and +1, and a diode-connected replica of the output device sets vcas a VSG below it. vmar is the difference of two gate voltages at one current, rin less that of a wide NMOS follower. See Bias from Iref below.
- **Code buffers.** Each of b3..b0 drives two inverters, so the cell takes plain logic levels and each switch pair gets both polarities.
- **Filtered rail.** A PMOS with its gate at vss (filter_res, 4/2 um) feeds vddf from vdd, and an NMOS capacitor (filter_cap, two units of 4 fingers of 20/5 um on SKY130, 800 um2 of gate, and of 10/5 um on SG13G2, 400 um2) holds it to vss. vddf carries the nwell of the ladder, both bus devices, their replicas and the PMOS halves of the sign switches, and supplies the code buffers and the amplifier's load and second stage, so the switches' gates at their high level come from it too. The amplifier's 7.5 uA leave it below vdd by 0.05 V at tt and 0.10 V at ss on SKY130 (0.08 V at ss on SG13G2). At a word change the buffers draw the switch gates' charge from it: on the SKY130 schematic's dac_settle deck at ss (1.62 V, 125 C) vddf dipped by at most 43 mV and stood within 1.0 mV of vdd 450 ns after each change. A first rail, a 0.5/2 um PMOS with a quarter of the capacitor (100 um2), gave the same settle figure there (0.0172 LSB) but dipped by 142 mV and stood up to 4.8 mV low after 450 ns (scratch runs of that deck with each netlist), so the rail was enlarged. Those figures are of the rail before the amplifier moved onto it. The PMOS bias copies stay on vdd. See Supply steps below.

## Design choices

Most choices below were made on earlier versions of the cell, with ngspice DC operating points of all 16 codes and 4 us transients of eight code changes at tt, ss and ff without mismatch. Those scripts were not kept in the repository. The figures of the present cell come from the dac and dac_settle benches.

SG13G2 at ss (1.08 V, 125 C) sets the headroom. iout sits at 0.54 V, the sg13_lv_pmos needs 0.58 to 0.68 V of VSG between 2.5 and 17.5 uA even when wide, and the PMOS copy of Iref that feeds n0 must keep about 0.15 V below vdd. So obus must lie between about 0.64 and 0.8 V, and the ladder may drop only about 0.15 V.

- The ladder gates sit at vss, which gives the ladder the most overdrive there is, and needs no bias of its own. The output device's gate needs a small positive voltage instead, because with its gate at vss the dump device would need its gate below vss at the ends of the range. The bias currents are copies of Iref (Bias from Iref below). A copy can't be taken from the ladder's input without taking current from the divider, so iref ends in an NMOS diode that takes all of Iref, and the ladder is fed by a PMOS copy.
- A shared gate bias for both bus devices is not enough (design review R7), because the two carry 17.5 and 2.5 uA at the ends of the range. The amplifier's output must reach down to about 0.1 V to drive the dump device. A one-stage current-mirror amplifier reaches that far, but its gain of 50 to 100 left the buses 2 to 9 mV apart and the DNL at 0.07 to 0.18 LSB. So the amplifier has two stages.
- The two stages' outputs lie within a threshold of each other on both kits, so a MOS capacitor between them stays near depletion. A PMOS capacitor compensated the SG13G2 amplifier, but the SKY130 amplifier oscillated rail to rail at about 20 MHz with it. A MIM capacitor is used instead, the only passive device in the cell; the sizer chooses its plate (10 by 10 um on SKY130, 13 by 13 um on SG13G2). The settling bench below holds it, and with a 2 by 2 um capacitor (the fault small_miller_cap) the sized amplifier rings and the output current is 0.40 to 2.68 LSB off 450 ns after a word change on the SKY130 schematic and 0.59 to 1.40 LSB on the SG13G2 schematic (`signoff sim signoff/trim_KIT.toml dac_settle --schematic --corner tt,ss,ff --samples 0` on a copy of the tree with the fault's patch); the faults check of each sign-off run holds it; with the earlier amplifier it was 2.4 to 3.7 LSB on the SKY130 schematic.
- The amplifier's offset moves dbus away from obus in every mismatch sample. The plan's DNL budget leaves it about 5 mV a sigma, and `haultrim size dac` takes the pair and load of least gate area within that and in saturation at every corner (doc/sizing.md, Divider sizing): 4.4 to 4.5 mV on SKY130 and 4.2 to 4.3 mV on SG13G2 in the model. The ladder's DNL hardly moves with it: on the SKY130 schematic with the default table's amplifier, a source of 5 mV in series with the amplifier's dbus input moved the DNL by at most 0.006 LSB at any corner. The earlier amplifier of the default table (an 8/4 um pair and a load of two fingers of 8/2 um, 1.1 to 1.7 mV) had about ten times the gate area of the sized pair and load on SKY130 (128 against 12 um2) for an offset that the DNL did not need. In the sign-off run's 40 samples a corner dbus - obus at code -1 spread with a sigma of 3.41 to 3.51 mV on the extracted SKY130 cell and 5.12 to 5.17 mV on the SG13G2 schematic (Results below).
- The earlier amplifier's second stage, four fingers of 8/2 um, put its large gate at afirst, and the loop from damp through the dump device, the dump bus and the amplifier back to damp had a phase margin of only 19 to 24 degrees on SKY130 and 19 to 29 degrees on SG13G2 in ac runs of the loop at tt (doc/sizing.md, The bus amplifier); the settle row was met because the ringing died out within the 450 ns. The sizer now holds the model's margin to 45 degrees with the capacitor at its low corner, which takes a second stage with a small gate at afirst (four fingers of 2/1 um on SKY130 and of 2/0.5 um on SG13G2, at the load's current density) and a larger plate: the sized amplifiers' margin is 60 to 74 degrees on SKY130 and 67 to 76 degrees on SG13G2 at tt, ss and ff in the ac runs, and the error 450 ns after a word change fell from 0.027 to 0.032 LSB to 0.0016 to 0.0093 LSB on the extracted SKY130 cell.
- The mirror is long so that its gain depends little on the difference between its diode's VDS and the output's VDS at VDD/2. `haultrim size dac` chooses it (two units of 8/8 um on SKY130 and of 6/10 um on SG13G2, against the hand sizing's 4/10 um), with the time that one step's current takes to charge its gates held to 225 ns (doc/sizing.md, Search).
- The SG13G2 ladder (PSP model) divides exactly once the buses are equal, within 0.1 percent. The SKY130 ladder (BSIM4 model) does not (The ladder's division, below).
- The ladder unit, the sign mirror, the sign switches and both bus devices with their replicas are the output of `haultrim size dac` (doc/sizing.md, Sizes). The SKY130 unit is four fingers of 9/1 um (W/L 36, 36 um2 of gate), the least area at the kit limits that the sizer holds on SKY130, a length of at least 1 um and a W/L of at least 36; its 95th percentile of the worst DNL of 120 samples is 0.138 LSB in the model.

### The ladder's division

The search stops at the first word past the target, so a target a little past a step edge is left one real step away (doc/loop.md, Edges of the search), and every step that the search meets must stay under 1 LSB of 25 mV, with room for the comparator's trip point. Two parts of the divider set the longest step: the SKY130 ladder's own division error, and the gain of the whole transfer, which the ladder's copy of Iref sets.

The SKY130 ladder divides with an error that the pseudo-voltage model can't see, and whose sign depends on the unit's length and W/L. At 0.5 um the LSB leg comes out heavy at every corner (the b0 steps 3.5 percent long at tt with two fingers of 16/0.5 um); at 1 um and a W/L of 32 the MSB leg comes out heavy at ff (the step into magnitude 4 is 1.05 of the average step), the more so the narrower or longer the unit. A sweep of 32 units on the dac bench without mismatch (scratch copies of the record, `signoff sim` on the schematic), at tt, ss and ff and at seven crossings of the specification's supply, temperature and process ranges (sf and fs among them), with W/L from 16 to 183 and L from 0.35 to 2 um, left the longest step at 1.035 of the average at best, with W/L of 36 to 43 at 0.75 and 1 um; no unit held every corner under 1.03. The sizer holds the SKY130 unit to a length of at least 1 um and a W/L of at least 36, the best of the sweep, and takes the least area there, four fingers of 9/1 um, whose longest step is 1.032, 1.034 and 1.033 of the average at tt, ss and ff on the schematic.

The PMOS copy of Iref into n0 (ref_feed) sets the gain. Its fingers are 7.80 um wide against the PMOS diode's 8, which puts the average step at 2.39 to 2.41 uA on the extracted cell, 0.96 of Iref/8, so that the longest step stays under 25 mV at tt, ss and ff: 0.990, 0.991 and 0.989 LSB in the loop model on the extracted cell's transfer. The gain can't fall further, because the full-scale rows end at 0.95 of 17.5 uA and the extracted cell's least full scale, 16.754 uA at ss, is 0.8 percent over that. The sign mirror adds about 1 percent to the +0 to +1 step at 2.5 uA over the other positive steps, its gain at low current with its diode's drain under the output's VDD/2, and at 125 C and 1.95 V the mirror's gain and the copy's both rise, so the +0 to +1 step reaches 1.006 LSB at ff and 1.005 at ss there (doc/loop.md, Every target of the range, and `haultrim:residual-at-edge`).

## Bias from Iref

Design review W3 found both bias branches to be long PMOS with their gates at vss, so vcas ran from 0.067 to 0.164 V on SKY130 over corners and crossings, the amplifier's half-tail from 0.41 to 1.21 uA, and damp fell under the sizer's 0.1 V floor at slow and cold. The plan derives the bias from iref.

- **A copy of Iref.** A device that copies the ladder's input current would take its share of Iref, which then leaves the divider. So iref ends in an NMOS diode (ref_in) under a second diode (ref_in_cas), and every bias current is a copy of it. A copy (ref_copy) under a cascode whose gate is the pin (ref_copy_cas) feeds a PMOS diode (ref_p, node vbp), and a PMOS copy of that (ref_feed) sources the ladder's current into its top node n0: Iref on SG13G2, and 0.96 of Iref on SKY130 (The ladder's division, above). At the three corners of the specification the pin stands at 1.22 to 1.33 V on SKY130 (1.62 to 1.95 V supply) and 0.61 to 0.63 V on SG13G2, which leaves the reference 0.40 V or more. Slow and cold the pin stands higher, because both NMOS diodes' thresholds rise: at ss, -40 C and 1.62 V it stands at 1.45 V on the extracted SKY130 cell with an ideal 20 uA, 0.17 V under VDD (an operating point of the cell in a scratch deck under `signoff sim signoff/cross_sky130.toml`), and a reference that feeds the pin must allow for that.
- **Why the cascode.** SG13G2's thin-oxide NMOS copies work in weak inversion here, where the drain pulls the current up through DIBL: a copy at 0.6 V carried 21.7 uA against the diode's 20 uA at 0.29 V (one ngspice operating point, tt, 8 fingers of 8/8 um), and the ladder's current came out 8 to 16 percent high at tt and ff. The upper diode puts the copy's drain at the diode's own voltage, and the copy then carries 20.00 to 20.06 uA on SG13G2. On SKY130 the PMOS diode's gate stands as low as 0.44 V at ss, under the NMOS diode's 0.61 V, so the SKY130 cascode is wide and short and works as a switch, and the copy follows vbp: with fingers of equal width the feed came out 1.6 percent low at every corner, and ref_feed's fingers of 7.80 um against ref_p's 8 include that shortfall.
- **vcas from a replica.** A PMOS copy (rep_source, 5 uA) feeds vrep, which a replica of the dump device (rep_dump, fingers of cg_dump in the ratio of the 2.5 uA it carries, rep_source's 5 uA less rep_sink's 2.5 uA, to 17.5 uA: two for the sixteen of cg_dump on both kits) with its gate at vmar holds at the level where the dump device carries 17.5 uA; a diode-connected replica of the output device (rep_out, the size of cg_out) carries rep_sink's 2.5 uA from vrep to vcas. At codes -1 and +1 the output device carries 2.5 uA and the dump device 17.5 uA, as the replicas do, so the output bus stands at vrep and damp near vmar there, at every corner.
- **The margin.** vmar is rin less the gate voltage of a wide NMOS follower (margin_follower, 8 fingers of 4/1 um) at a copy of Iref (margin_sink). The follower sits below its threshold, so vmar is the reference diode's overdrive plus a few thermal voltages, which is what the amplifier's sink, a copy at the reference's density, needs to stay in saturation.
- **The amplifier.** Its tail (2.5 uA) and sink (5 uA on SKY130, 2 fingers of the unit on SG13G2) are copies of Iref, so the amplifier's speed no longer follows the long PMOS of the earlier bias.
- **A capacitor on vbp.** A PMOS capacitor (ref_cap, 128 um2) from vbp to vdd holds the PMOS copies' gate voltage through a step of vdd; with the amplifier on the filtered rail the output moved by 0.12 to 0.16 LSB within 5 ns of a 50 mV step without it and by 0.09 to 0.12 LSB with it, at tt, ss and ff of the SKY130 schematic (Supply steps below).

Operating points of the hand sizing's dac deck at code -1 without mismatch, which were not taken again on the sized records (a scratch copy of `signoff sim signoff/trim_KIT.toml dac --schematic --corner tt,ss,ff --samples 0` with the nodes printed), against `haultrim size dac --predict sizing/KIT/ht_dac.toml`:

| Kit | Corner | rin (V) | vmar (V), bench / model | vcas (V), bench / model | damp at -1 and +1 (V) | damp, model (V) | ladder feed (uA) |
|---|---|---|---|---|---|---|---|
| sky130 | tt | 0.642 | 0.104 / 0.093 | 0.181 / 0.177 | 0.247, 0.201 | 0.171 | 19.98 |
| sky130 | ss | 0.605 | 0.124 / 0.114 | 0.231 / 0.223 | 0.279, 0.207 | 0.201 | 19.93 to 19.98 |
| sky130 | ff | 0.666 | 0.091 / 0.081 | 0.142 / 0.145 | 0.283, 0.222 | 0.174 | 19.97 |
| sg13g2 | tt | 0.287 | 0.110 / 0.115 | 0.157 / 0.167 | 0.191, 0.126 | 0.133 | 19.96 to 20.02 |
| sg13g2 | ss | 0.279 | 0.147 / 0.156 | 0.203 / 0.219 | 0.194, 0.160 | 0.173 | 19.70 to 19.88 |
| sg13g2 | ff | 0.281 | 0.088 / 0.091 | 0.130 / 0.135 | 0.241, 0.107 | 0.108 | 20.14 to 20.21 |

damp stays at or above 0.107 V at codes -1 and +1 at every locked corner of both kits, where the earlier bias left SG13G2 at 0.095 V at ss. `tests/test_size_dac.py` holds the model's rin within 30 mV and vmar, vcas and damp within a quarter of these figures (`tests/cases/dac_measured.json`).

## Layout

The SKY130 layout is drawn by `haultrim/layout/` from Magic's device generators, with the floorplan in `haultrim/layout/dac.py`. Rows run from the rail's capacitor at the bottom, through the NMOS logic row (code buffers, NMOS halves of the sign switches, the mirror's off switch, the reference's upper diode and cascode, and the NMOS copies: amplifier tail and sink, replica sink, margin follower and sink), the reference diode and its copy interleaved finger by finger in one row, the amplifier's input pair and the sign mirror, to two nwells. The lower one, on vdd, holds the PMOS diode of vbp, its copies into n0 and vrep, its capacitor and the rail's PMOS. The upper one, on vddf and 1.6 um clear of the lower (the kit's nwell spacing is 1.27 um), holds the amplifier's load and second stage, a logic row (code buffers, PMOS halves of the sign switches, both bus devices and their replicas, with the MIM capacitor to their left) and the ladder at the top. A floorplan row names its well net, a device whose bulk is not that net is refused, and consecutive rows of another well net start a new nwell. Tap rows lie between the device rows, and a closed p+ guard ring surrounds the cell.

- **Ladder.** The 13 units take one row of equal slots between two off dummies (mxl). The MSB leg takes the three middle slots with its upper unit (mu2) in the centre, so its centroid and that of the other ten units lie on the row's centre. The other ten are placed in the order with the smallest worst step error under a linear gradient along the row. To first order that error is 0.33 LSB per unit of relative gradient per slot, and `tests/test_dac_layout.py` computes it from a nodal model of the ladder and checks that no exchange of two units lowers it.
- **Sign mirror.** The two units of mirror_in and of mirror_out are placed in ABBA order between the two units of mirror_dummy, in equal slots, with the right half mirrored.
- **Amplifier input pair.** Its two devices are placed side by side with a dummy at each end, the second one mirrored.

Every port is labelled on metal2 in the top cell. The inner nets are labelled too, so that the dac bench can probe obus and dbus on the extracted netlist. The bounding box is 97.4 by 167.9 um, 16356 um2, over the design budget of 8000 um2 for the divider and sign circuit, and ht_trim's is 25407 um2, over the stretch row area's 15000 um2 (`signoff run signoff/trim_sky130.toml` on the tree of the change that set the ladder unit for the loop's residual). The ladder unit of four fingers of 9/1 um sets the cell's width. The Miller capacitor, 15 by 10 um, is drawn beside the PMOS logic row; a 12 by 12 um plate there made the row so tall that its PMOS lay more than 15 um from an N-tap (LU.3), so the sizer widens the plate at 10 um of height (doc/sizing.md, Search). Both misses stand in `signoff/pending` as `haultrim:area`. The extracted netlist's 529 capacitors add up to 1939 fF. `haultrim guardring build/layout/sky130/ht_dac.gds --cell ht_dac` finds all 199 gates inside the ring.

## Results

The SKY130 figures come from `signoff run signoff/trim_sky130.toml` on the extracted netlist (capacitance only), on the tree of the change that set the ladder unit and the feed for the loop's residual (The ladder's division), pinned to four cores; drc, lvs and pex passed, and the faults check caught all five planted faults. The SG13G2 figures come from `signoff run signoff/trim_sg13g2.toml` on the schematic, on the tree of the change that sized the bus amplifier (doc/sizing.md, Divider sizing), whose SG13G2 records and netlists are the present ones; it ended SIGNOFF OPEN with every failure on the pending list. The mismatch rows give the worst of 40 samples at each corner.

| Row | Limit | SKY130 tt | ss | ff | SG13G2 tt | ss | ff |
|---|---|---|---|---|---|---|---|
| dnl (LSB) | at most 0.25 | 0.037 | 0.048 | 0.033 | 0.087 | 0.064 | 0.107 |
| dnl_mc (LSB) | at most 0.25 | 0.079 | 0.092 | 0.150 | 0.118 | 0.095 | 0.139 |
| monotonic (LSB) | at least 0 | 0.963 | 0.952 | 0.973 | 0.981 | 0.978 | 0.980 |
| monotonic_mc (LSB) | at least 0 | 0.927 | 0.908 | 0.930 | 0.907 | 0.912 | 0.863 |
| step (uA) | 2.375 to 2.625 | 2.397 | 2.394 | 2.407 | 2.513 | 2.467 | 2.560 |
| fullscale_pos (uA) | 16.625 to 18.375 | 16.80 | 16.76 | 16.89 | 17.74 | 17.30 | 18.22 |
| fullscale_neg (uA) | 16.625 to 18.375 | 16.76 | 16.75 | 16.81 | 17.45 | 17.24 | 17.61 |
| bus_match (mV) | at most 5 | 0.57 | 0.89 | 0.40 | 0.25 | 0.40 | 0.15 |
| settle (LSB) | at most 0.1 | 0.0052 | 0.0107 | 0.0022 | 0.0043 | 0.0085 | 0.0034 |

The worst dnl_mc sample is SKY130 sample 24 at ff, 0.150 LSB, a margin of 0.100 LSB. The stretch row supply_current gave 53.3 to 54.7 uA on SKY130 and 53.7 to 55.9 uA on SG13G2 in the same runs: the reference diode's copy into the PMOS diode and the PMOS copy into the ladder each carry about 20 uA (19.2 uA into the SKY130 ladder), the replica chain 5 uA, the margin 2.5 uA and the amplifier 7.5 uA.

- **Step and full scale.** By hand the step is Iref/8 = 2.5 uA and full scale 7 Iref/8 = 17.5 uA, and on SKY130, whose ladder is fed 0.96 of Iref (The ladder's division), 2.40 and 16.8 uA. Every step and full-scale figure above lies within 4.1 percent of those, and `tests/test_dac_bench.py` holds the SG13G2 schematic at tt to it within 3 percent. The ladder's current is a PMOS copy of Iref, and the largest departures are SG13G2's: at ss the copy falls as n0 rises with the code, because the PMOS copy has only 0.2 to 0.3 V across it at 1.08 V, and at ff it carries about 20.1 uA and the sign mirror's gain adds 3.5 percent to the positive full scale, which reaches 18.21 uA against the row's 18.375 uA.
- **Bus terminals (R7).** The bench prints both terminals at codes -7, -1, +1 and +7, and bus_match is the largest difference among them.
- **DNL with mismatch.** The worst of the 120 SKY130 samples lies at 0.150 LSB, within 0.100 LSB of the limit. The sizer's median worst of 40 lies within 0.67 to 1.06 of the bench's worst of 40 on SKY130 and 0.59 to 0.86 on SG13G2 (doc/sizing.md, Sizes).
- **A second draw.** The draw of the fourth review, `signoff sim signoff/trim_sky130.toml dac --corner ff --seed 5813 -j 4`, on the extracted cell gives a worst sample of 0.139 LSB (sample 58130027), and the row is met. CI does not run the draw, because a random draw is a score and not a gate.
- **Bus gap and full scale with mismatch.** These rows hold the cell without mismatch. Under mismatch the amplifier's offset leaves the buses up to 9.0 mV apart at code -1 on SKY130 and 14.0 mV on SG13G2 over the 120 samples of each; the plan's DNL budget allows the amplifier about 5 mV a sigma (doc/sizing.md, Limits), and dnl_mc holds the result. Full scale spreads from 16.20 to 17.62 uA on SKY130 over the 120 samples and from 16.99 to 18.51 uA on SG13G2. The SKY130 feed at 0.96 of Iref leaves the nominal full scale 0.8 percent over the row's 16.625 uA, so 6 of the 40 samples at each corner fall under it with mismatch (16.20 uA at worst, ff, and 16.22 uA in the draw of seed 5813); the full-scale rows hold the nominal cell, and the spread is the copy's and the ladder's mismatch. The one SG13G2 sample over 18.375 uA lies at ff, where the nominal cell gives 18.22 uA.
- **Wire resistance.** With ht_dac added to the resistance configuration, `signoff sim signoff/trim_sky130_rc.toml dac --corner tt,ss,ff` on the same layout gave a DNL of 0.027, 0.032 and 0.075 LSB with wire resistance extracted, against 0.025, 0.030 and 0.071 LSB with capacitance only. The 16 operating points of one corner took 5 to 10 minutes on one core, and in a CI run the configuration's stage grew from 197 to 510 s, so ht_dac is not part of the resistance configuration, and this check is a single run that is not repeated in CI.
- **Faults.** half_2m_width, sign_mirror_size and small_miller_cap were caught in both runs. The patch of half_2m_width on SKY130 halves the sized unit's upper MSB unit (9 to 4.5 um a finger), and the others apply to the sized records.

## Settling

The counter changes the word at the falling edge of the 1 MHz loop clock and the comparator decides at the next rising edge, so the divider has 450 ns of the half period in the plan's budget. `benches/dac_settle.sp` steps the word once a microsecond through a search with b3 = 1 from the reset word 0000, a restart and a search with b3 = 0, and reads the output current 450 ns after each change against its value 20 ns before the next. The restart counts one period later, because the counter's start pulse holds for a whole period. The figure is the largest error in LSB.

The transient integrates with Gear's method. With the trapezoidal rule, the current of the source that holds iout changed sign from one time point to the next after the restart word, by up to 9.5 uA either way, while every node stood still, and the figure read up to 7.5 LSB on SG13G2 at ff.

**Recovery from the rail (design review W7).** At the zero codes the output device carries only leakage: at +0 (1000) the mirror's diode pulls ocas toward vss, obus falls and the amplifier's output damp rests at vss on both kits, and at -0 (0000) obus stays at iout's level while all of Iref leaves through the dump device. `haultrim size dac` holds damp at -0 to at least 0.1 V (doc/sizing.md, Search), so that the amplifier stays off its rail there: an intermediate sized record whose dump device could not carry Iref from VDD/2 left damp at vss and dbus 0.10 V above obus at -0, and its error 450 ns after the step to -1 reached 0.094 LSB at ff on the extracted SKY130 cell. The bench holds +0 for a whole period before +1 (words 1 and 2) and -0 for two periods before -1 (words 9 to 11), so its figure holds both recoveries. `haultrim size dac` models the recovery from the rail at +0 and holds it to 225 ns, half of the 450 ns (doc/sizing.md, Divider sizing); the time from the step to +1 until damp reaches 90 percent of its settled value (`tests/cases/amp_recovery.sh`) is 229, 234 and 234 ns at tt, ss and ff on the SKY130 schematic and 79, 90 and 69 ns on SG13G2, 1.4 to 1.5 times the model's, so on SKY130 the bench's recovery lies just over that half (`haultrim:amplifier-recovery`). The error 450 ns after any word change is still at most 0.0093 LSB on the extracted SKY130 cell and 0.0085 LSB on the SG13G2 schematic in the sign-off runs (Results), against 0.032 and 0.011 LSB with the default table's amplifier, because the mirror's charge and the amplifier's recovery overlap and the sized amplifier's phase margin leaves no ringing after it.

**Capacitor corners.** `signoff/caps_sky130.toml` and `signoff/caps_sg13g2.toml` add the locked ss and ff corners with the kit's passives low and high (SKY130 res and cap low or high; SG13G2 res, cap and hbt at bcs or wcs), run by hand: `signoff sim signoff/caps_sky130.toml dac_settle --corner ss_caplow,ss_caphigh,ff_caplow,ff_caphigh --samples 0 -j 2` on the extracted cell and `signoff sim signoff/caps_sg13g2.toml dac_settle --schematic --corner ss_bcs,ss_wcs,ff_bcs,ff_wcs --samples 0 -j 2`, both on the tree of the change that sized the bus amplifier, with the recovery from +0 read by `tests/cases/amp_recovery.sh` from each run's deck:

| Corner | settle (LSB) | recovery from +0 (ns) |
|---|---|---|
| SKY130 ss, capacitors low | 0.0079 | 234 |
| SKY130 ss, capacitors high | 0.0110 | 286 |
| SKY130 ff, capacitors low | 0.0011 | 242 |
| SKY130 ff, capacitors high | 0.0024 | 296 |
| SG13G2 ss, bcs | 0.0085 | 80 |
| SG13G2 ss, wcs | 0.0085 | 99 |
| SG13G2 ff, bcs | 0.0034 | 63 |
| SG13G2 ff, wcs | 0.0034 | 76 |

Every case meets the settle row, the worst being SKY130 ss with the capacitors high, 0.011 LSB; with the default table's amplifier the worst was 0.071 LSB at SKY130 ff with the capacitors low, where that amplifier rang longer. The sizer's recovery with the capacitor high is 167 to 192 ns on SKY130 and 58 to 67 ns on SG13G2, so the SKY130 bench's 286 to 296 ns lie 1.5 to 1.6 times over it and over the 225 ns of the budget (`haultrim:amplifier-recovery`), while the output current has settled to 0.011 LSB by the decision.

## Supply steps

The loop row loop_edge_ripple steps vdd down by 50 mV at each rising clock edge, when the comparator decides, with the target 0.05 steps short of an edge, so a decision error of 1.25 mV carries the search one word on (Trim counter and loop model, Edges of the search). The drawn divider moved Vout there, and this section is about what in the divider did so and how it was mended.

**Where the step enters.** In a scratch copy of the SG13G2 deck of `signoff sim signoff/trim_sg13g2.toml loop_ripple --schematic --corner tt --samples 0` at commit f0f06b2 (2.95 steps, 50 mV), Vout rose 30.2 mV 1 ns after the edge and about 10 mV for the next 10 ns, and inn - inp went from -1.38 mV before the edge to +0.56 mV at 1 ns and +1.71 mV at 2 ns. The search ended at 0100 (1.052 LSB). Moving the vdd connections of one group of devices at a time to a clean 1.2 V source, a diagnosis that no design could copy, gave these peaks of Vout 1 ns after the edge:

| vdd connections moved to a clean source | Vout at 1 ns (mV) | inn - inp at 2 ns (mV) | final word |
|---|---|---|---|
| none | 30.2 | 1.71 | 0100 |
| nwell of the ladder, both bus devices and the PMOS sign switches | 16.3 | 0.38 | 0011 |
| supply of the code buffers | 22.3 | 0.80 | 0100 |
| amplifier load and second stage | 24.9 | 1.12 | 0100 |
| bias branches | 27.7 | 1.54 | 0100 |
| all four | 0.0 | -1.30 | 0011 |

The step reaches the output through the junctions of every PMOS whose nwell is on vdd, through the gates of the off switches, whose high level is vdd, and through the amplifier, whose second stage follows vdd at the edge through its Miller capacitor and moves dbus by up to 37 mV, back within 10 mV after 20 ns. The comparator alone, without mismatch, moves its trip point by about 0.02 mV for the same step. With only the nwells moved, inn - inp still reached +0.38 mV at 2 ns and +3.6 mV at 10 ns, yet the search ended right, so the comparator has decided within about 2 ns of the edge and the first nanoseconds count.

**Attempts.** Each ran in scratch copies of the loop_ripple decks of both kits' schematics at commit f0f06b2, at tt, ss and ff without mismatch, with the divider's lines edited; the figure is error_lsb.

| Attempt | SG13G2 tt / ss / ff | SKY130 tt / ss / ff | |
|---|---|---|---|
| drawn | 1.052 / 1.048 / 1.053 | 1.058 / 1.057 / 1.091 | |
| 1. nwell of the ladder, bus devices and PMOS sign switches on iref, the top of the ladder | stopped / 0.049 / stopped | 1.064 / 1.077 / 1.076 | two runs stopped with 'Timestep too small' at 6.00039 us |
| 2. code buffers on a rail filtered from vdd by a 0.5/2 PMOS and a 100 um2 NMOS capacitor | 1.052 / 0.053 / 1.053 | 1.058 / 1.057 / 1.091 | |
| 3. both of the above | 0.054 / 0.049 / 0.055 | 0.046 / 0.039 / 0.033 | SKY130 settle at ss 0.064 LSB, against 0.017 |
| 4. nwell and code buffers both on the filtered rail | 0.055 / 0.053 / 0.056 | 0.040 / 0.052 / 0.024 | SKY130 settle at ss 0.017 LSB |

Attempt 3 meets the row on both schematics, but with the nwell on iref the SKY130 dac_settle bench at ss (`signoff sim signoff/trim_sky130.toml dac_settle --schematic --corner ss --samples 0` with that netlist) read 0.064 LSB after 450 ns against 0.017 for the drawn cell, and 0.080 with only the ladder's nwell on iref; why the ladder settles more slowly with its bulk on iref was not analysed. Attempt 4 keeps the nwell at the potential of vdd in the steady state and gave 0.017 LSB there, and it is the one drawn: the filtered rail vddf of Circuit above, whose device and capacitor were then made four times larger, so that the time constant stays and the dip at a word change shrinks.

**On the extracted cell.** The SKY130 layout with the filtered rail still ends 2.95 steps at 0100 with the ripple, 1.058, 1.058 and 1.091 LSB at tt, ss and ff (`signoff run signoff/trim_sky130.toml` on the tree of this change, pinned to two cores). On the extracted tt deck vddf moved by 2.0 mV in the first 2 ns while vdd fell 52 mV, and Vout still rose by up to 3.2 mV in the first 2 ns. On the extracted cell with the first, smaller rail (0.5/2 um and 100 um2), which moved 3.3 mV there, moving the amplifier's load and second stage to a clean source made the search end at 0011 (0.041 LSB), and moving the bias branches alone left it at 0100, so on the extracted cell the amplifier is what remains: at the edge its second stage's gate follows vdd through the load, and the Miller capacitor carries damp with it. A fifth attempt, on that cell, put the amplifier on the filtered rail as well, with a stronger rail device (2/1 um) and 400 um2 of capacitor: the extracted cell then ended at 0011 at tt and ss (0.042 and 0.049 LSB) but still at 0100 at ff (1.088 LSB), while the amplifier's current left the rail 64 to 86 mV below vdd. It was not taken. The amplifier needs an output that holds to vss at the edge (for example a Miller capacitor returned to a node referred to vss through a cascode in the first stage), which was left to the divider sizing step.

**With the bias from Iref.** The new bias put more on vdd: the PMOS diode of vbp and its copies into n0 and vrep. A deck of the divider alone at code -1 (0011 on the bench's pins, iout held at VDD/2) with vdd stepped down by 50 mV in 1 ns measures the largest rise of the output current within 2, 5 and 20 ns of the step, in LSB (scratch decks from `signoff sim signoff/trim_sky130.toml dac --schematic --samples 0`, tt, ss and ff):

| SKY130 schematic | 2 ns | 5 ns | 20 ns |
|---|---|---|---|
| amplifier on vdd, rail filter_res 2/2 um, no capacitor on vbp | 0.16 to 0.32 | 0.23 to 0.32 | 0.23 to 0.32 |
| amplifier on vddf, filter_res 2/2 um | 0.015 to 0.027 | 0.11 to 0.13 | 0.13 to 0.15 |
| amplifier on vddf, filter_res 4/2 um | 0.025 to 0.037 | 0.12 to 0.16 | 0.15 to 0.18 |
| as above, with the 128 um2 capacitor on vbp | 0.022 to 0.040 | 0.09 to 0.12 | 0.14 to 0.15 |
| as above, with the rail's capacitor doubled to 800 um2 (drawn) | 0.015 to 0.026 | 0.07 to 0.09 | 0.10 to 0.12 |
| the drawn cell, extracted | 0.038 to 0.044 | 0.044 to 0.096 | 0.14 to 0.17 |

With the amplifier on vdd its Miller capacitor carries the first stage's output, which follows vdd, onto damp: on the ff deck damp fell 38 mV within 1 ns and dbus stood 38 mV under obus after 10 ns. A 256 um2 PMOS capacitor from the first stage's output to vdd made that worse at tt and ff, and moving the PMOS bias copies to a clean source without the capacitor on vbp moved the output the other way by up to 1.4 LSB, because the diode and its copies must share one supply. The amplifier's load and second stage therefore sit on vddf, whose device was made twice as wide (4/2 um) so that the amplifier's 7.5 uA drop 0.10 V at ss rather than 0.21 V, which had left the buses 22.6 mV apart at +7 on the SKY130 schematic at ss. On the SKY130 schematic the ripple case then ended at 0011 at tt, ss and ff (0.021 to 0.040 LSB, `signoff sim signoff/trim_sky130.toml loop_ripple --schematic`), and on SG13G2 at 0011 at every corner (0.0003 to 0.063 LSB). On the extracted cell the current also falls within the first 2 ns, by up to 0.088 LSB at ff, which the schematic does not show.

On the extracted SKY130 cell the sign-off run ends the ripple case at 0011 at tt and ss (0.041 and 0.051 LSB) and at 0100 at ff (1.065 LSB), against 0100 at all three corners before. The ff run ends at 0100 without the ripple as well (the same deck with ripple_mv = 0, 1.065 LSB), and a filter_res of 4/3 or 4/4 um left it unchanged, so the ff miss is static: at ff the extracted divider sources 7.429 uA at 0011, 0.054 uA over the target's 7.375 uA, which puts Vout 0.54 mV past the target, while the comparator's trip point with both inputs behind 10 kOhm and 1 pF is +0.81 mV at ff (sourced_offset). The three steps are 0.95 percent short of 7.5 uA because of the BSIM4 ladder's division error at ff with this unit (Design choices above). Since the comparator's layout was made symmetric (`doc/comparator.md`, Layout) its trip point there is +0.006 mV at ff, and the ripple case ends at 0011 at every corner (0.041, 0.051 and 0.023 LSB at tt, ss and ff in `signoff sim signoff/trim_sky130.toml loop_ripple --corner tt,ss,ff --samples 0` on the tree of that change), with the divider unchanged.

## Slow and cold

The sized record at the SKY130 crossing, `signoff sim signoff/cross_sky130.toml dac --corner ss_cold --samples 40 -j 4` on the extracted cell of the change that set the ladder unit for the loop's residual: step 2.260 uA, full scale 15.82 uA, 110.3 mV between the buses and a DNL of 0.028 LSB without mismatch, and dnl_mc 0.139 LSB and monotonic_mc 0.927 LSB over the 40 samples, so step, full scale and bus_match miss there as they did with the default table's amplifier (2.276 uA, 15.93 uA, 117.9 mV, 0.089 LSB) and the hand sizing; the feed at 0.96 of Iref takes the step and full scale lower. An earlier amplifier of that change, whose second stage worked at four times its load's current density, sent nearly all of Iref to the output there (DNL 5.97 LSB, doc/sizing.md, Search). The rest of this section, the table included, was measured on the hand sizing, and its SG13G2 figures and the ff_hot_low crossing were not run again on the sized records.

Design review W2 found that at SKY130 ss, -40 C and 1.62 V the sign gates lifted obus to 1.17 to 1.19 V and left the amplifier's NMOS input pair 25 to 30 mV of VDS, and asked that every device of the sign switches and the amplifier stay in saturation at both crossings of the plan. This is not met. A scratch configuration with the two crossings (ss_cold: ss, 1.62 V, -40 C; ff_hot_low: ff, 1.62 V, 125 C; SG13G2 at 1.08 V) ran the dac bench without mismatch on both schematics, and `signoff sim signoff/cross_sky130.toml dac --corner ss_cold --samples 40 -j 2` ran the extracted SKY130 cell with mismatch, both on the tree of this change:

| Kit | Crossing | step (uA) | full scale - / + (uA) | bus gap (mV) | DNL (LSB) |
|---|---|---|---|---|---|
| SKY130 | ss_cold | 2.299 | 16.14 / 16.04 | 149.1 | 0.076 |
| SKY130 | ff_hot_low | 2.492 | 17.46 / 17.43 | 0.9 | 0.032 |
| SG13G2 | ss_cold | 2.444 | 17.12 / 17.09 | 0.8 | 0.049 |
| SG13G2 | ff_hot_low | 2.494 | 17.44 / 17.47 | 1.7 | 0.036 |

The extracted SKY130 cell at ss_cold misses step (2.300 uA), full scale (16.05 and 16.15 uA) and bus_match (149.8 mV) without mismatch as well, while its 40 samples keep dnl_mc at 0.142 LSB and monotonic_mc at 0.884 LSB. Two things fail there, both from the PMOS threshold at slow and cold:

- **The amplifier.** The first stage's PMOS load needs 1.2 V of VSG, so with vddf at 1.54 V its output sits at 0.33 V, and the input pair's sources sit at 0.32 V under buses of 1.04 to 1.20 V: the pair has 10 mV of VDS. The second stage cannot lift damp far enough, and dbus stays 65 to 150 mV under obus. This is worse than the 25 to 30 mV that the review found with the earlier amplifier on vdd.
- **The feed.** The PMOS diode of vbp needs 1.30 V of VSG, so vbp sits at 0.32 V, under the NMOS diode's 0.70 V, and the NMOS copy under it runs in triode: it carries 19.11 uA and the ladder 19.02 uA, 4.9 percent low.

Attempts on the amplifier at ss_cold, each in a scratch copy of that deck with one change, gave the largest of dbus - obus at codes -7, -1 and +7:

| Attempt | -7 (mV) | -1 (mV) | +7 (mV) |
|---|---|---|---|
| drawn (pair 8/4 um, load 2 fingers of 8/2 um, second stage 4 fingers of 8/2 um) | -149.9 | -65.5 | -149.1 |
| 1. pair 4/8 um | -97.3 | -38.4 | -100.4 |
| 2. load 2 fingers of 16/1 um | -154.6 | -72.0 | -158.3 |
| 3. second stage 8 fingers of 8/1 um and load 2 fingers of 16/1 um | -55.9 | -9.0 | -58.9 |
| 4. pair 1/8 um | -44.3 | -16.9 | -45.8 |
| 5. attempts 3 and 4 together | -13.0 | -2.8 | -13.9 |

The second stage alone 8 fingers of 8/1 um (without the wider load) settled in the other state, with damp at 1.50 V. Attempt 5 comes closest but still leaves 13 mV at full scale, over the 5 mV of bus_match, and it was not taken, because it changes the amplifier's offset, settling and supply rejection at the locked corners, which were not run with it. Meeting W2 needs an input stage that works with the buses a PMOS threshold below vdd at slow and cold, and an NMOS copy whose drain is held at the diode's level on SKY130 too. The miss stays in `signoff/pending` as `haultrim:slow-cold-starvation`.

## The dump path on SG13G2

The sized record (cg_dump 16 fingers of 8/0.13 um, with the sized bus amplifier) at the same points, from operating points of the dac deck of `signoff sim` on the schematic at ss and at a scratch corner of ss, -40 C and 1.08 V, printed by copies of the decks of `tests/cases/amp_loop.sh`, on the tree of the change that sized the amplifier:

| Corner | Code | dbus (V) | damp (V) | VSG of the dump device (V) | vmar (V) | dump switch VDS, m0 - dbus (V) |
|---|---|---|---|---|---|---|
| ss, 125 C | -7 | 0.638 | 0.363 | 0.275 | 0.147 | 0.038 |
| ss, 125 C | -1 | 0.572 | 0.198 | 0.375 | 0.147 | 0.053 |
| ss, 125 C | +1 | 0.539 | 0.158 | 0.381 | 0.147 | 0.064 |
| ss, 125 C | +7 | 0.634 | 0.359 | 0.275 | 0.147 | 0.038 |
| ss, -40 C | -7 | 0.678 | 0.219 | 0.459 | 0.067 | 0.029 |
| ss, -40 C | -1 | 0.618 | 0.095 | 0.523 | 0.067 | 0.043 |
| ss, -40 C | +1 | 0.606 | 0.081 | 0.525 | 0.067 | 0.047 |
| ss, -40 C | +7 | 0.675 | 0.215 | 0.460 | 0.067 | 0.029 |

At ss and 125 C damp stands at 0.158 V or more, and at ss and -40 C it falls to 0.081 V at +1 and 0.095 V at -1, under the sizer's 0.1 V floor, as the hand sizing's did (0.089 V, below); the buses stand 0.1 to 0.4 mV apart there and the loop's phase margin is 70 to 72 degrees in the same decks' ac runs, so the amplifier still holds them. The model keeps damp at 0.101 V or more at codes -1 and +1 and at 0.143 V or more at -0 at the locked corners (doc/sizing.md, Sizes); it has no table at -40 C on ss.

The table below was measured on the hand sizing (cg_dump 8 fingers of 10/0.13 um).

`haultrim size dac` found no dump device on SG13G2 that kept damp at or above 0.1 V at ss while vcas came from vdd. With vcas from the replica chain it does, at every corner, and it writes a record (doc/sizing.md). On the drawn cell, operating points of the dac deck at 1.08 V (the same scratch configuration as above):

| Corner | Code | dbus (V) | damp (V) | VSG of the dump device (V) | vmar (V) | dump switch VDS, m0 - dbus (V) |
|---|---|---|---|---|---|---|
| ss, 125 C | -7 | 0.668 | 0.377 | 0.291 | 0.147 | 0.028 |
| ss, 125 C | -1 | 0.588 | 0.194 | 0.394 | 0.147 | 0.040 |
| ss, 125 C | +1 | 0.559 | 0.160 | 0.399 | 0.147 | 0.047 |
| ss, 125 C | +7 | 0.694 | 0.408 | 0.286 | 0.147 | 0.026 |
| ss, -40 C | -7 | 0.709 | 0.242 | 0.467 | 0.067 | 0.019 |
| ss, -40 C | -1 | 0.640 | 0.107 | 0.533 | 0.067 | 0.029 |
| ss, -40 C | +1 | 0.624 | 0.089 | 0.536 | 0.067 | 0.032 |
| ss, -40 C | +7 | 0.710 | 0.243 | 0.467 | 0.067 | 0.019 |

The amplifier's sink, a copy of Iref at the reference's density, has damp as its VDS. It has 0.160 V or more at ss and 125 C, and 0.089 V at ss and -40 C at code +1, under the sizer's 0.1 V floor: vmar, the reference's overdrive plus the follower's distance below its threshold, falls to 0.067 V when cold. At -40 C the sink's weak-inversion saturation voltage, four thermal voltages, is 0.080 V, and the buses stand 0.6 mV apart at +1, so the amplifier still holds them. The ladder's dump switches work in triode by design, as every ladder device does. The slow-cold figure stays under the crossings study.
