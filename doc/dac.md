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

- **Ladder.** Every ladder device is one unit, with its gate at vss and its bulk at the filtered rail vddf (below). iref feeds the top node, each node has a 2M leg (an upper unit over a pair of switch units) and a series unit to the next node, and the last node ends in a termination leg of two units to the dump bus. A switch unit is on with its gate at vss, like every ladder gate, and off at vdd. The division is then exact in any region of operation, as long as the output bus (obus) and the dump bus (dbus) sit at the same potential.
- **Bus devices.** obus leaves through a PMOS common-gate device whose gate is at vcas, and dbus through a second one whose gate (damp) is driven by the bus amplifier.
- **Bus amplifier.** A two-stage amplifier makes dbus follow obus: an NMOS pair with a PMOS mirror load, then a PMOS common-source stage with an NMOS sink, compensated by a MIM capacitor between the two stages' outputs.
- **Sign circuit.** With b3 = 0 a transmission gate passes the output bus current into iout. With b3 = 1 a second one passes it into the diode of a 1:1 NMOS mirror, whose output sinks the same current from iout, and an NMOS holds the mirror's gate at vss while b3 = 0.
- **Bias.** Two equal long PMOS with their gates at vss each set a current. One feeds the NMOS diode whose gate (vbn) sets the amplifier's tail and sink, the other an NMOS in triode with its gate at vdd, whose drain gives vcas (0.12 to 0.17 V over the corners of both kits).
- **Code buffers.** Each of b3..b0 drives two inverters, so the cell takes plain logic levels and each switch pair gets both polarities.
- **Filtered rail.** A PMOS with its gate at vss (filter_res, 2/2 um) feeds vddf from vdd, and an NMOS capacitor (filter_cap, two units of 4 fingers of 10/5 um, 400 um2 of gate) holds it to vss. vddf carries the nwell of the ladder, both bus devices and the PMOS halves of the sign switches, and supplies the code buffers, so the switches' gates at their high level come from it too. It carries only the buffers' switching charge and leakage, so it stands within about a millivolt of vdd before each decision, while a step of vdd reaches it with a time constant of about 50 ns at ss. At a word change the buffers draw the switch gates' charge from it: on the SKY130 schematic's dac_settle deck at ss (1.62 V, 125 C) vddf dipped by at most 43 mV and stood within 1.0 mV of vdd 450 ns after each change. A first rail, a 0.5/2 um PMOS with a quarter of the capacitor (100 um2), gave the same settle figure there (0.0172 LSB) but dipped by 142 mV and stood up to 4.8 mV low after 450 ns (scratch runs of that deck with each netlist), so the rail was enlarged. The amplifier and the bias stay on vdd. See Supply steps below.

## Design choices

Most choices below were made on earlier versions of the cell, with ngspice DC operating points of all 16 codes and 4 us transients of eight code changes at tt, ss and ff without mismatch. Those scripts were not kept in the repository. The figures of the present cell come from the dac and dac_settle benches.

SG13G2 at ss (1.08 V, 125 C) sets the headroom. iout sits at 0.54 V, the sg13_lv_pmos needs 0.58 to 0.68 V of VSG between 2.5 and 17.5 uA even when wide, and the reference must keep about 0.15 V below vdd. So obus must lie between about 0.64 and 0.8 V, and the ladder may drop only about 0.15 V.

- The ladder gates sit at vss, which gives the ladder the most overdrive there is, and needs no bias of its own. The output device's gate needs a small positive voltage instead, because with its gate at vss the dump device would need its gate below vss at the ends of the range. Both biases come from a branch of their own rather than from iref, because every microampere taken from iref would leave the divider and lower full scale.
- A shared gate bias for both bus devices is not enough (design review R7), because the two carry 17.5 and 2.5 uA at the ends of the range. The amplifier's output must reach down to about 0.1 V to drive the dump device. A one-stage current-mirror amplifier reaches that far, but its gain of 50 to 100 left the buses 2 to 9 mV apart and the DNL at 0.07 to 0.18 LSB. So the amplifier has two stages.
- The two stages' outputs lie within a threshold of each other on both kits, so a MOS capacitor between them stays near depletion. A PMOS capacitor compensated the SG13G2 amplifier, but the SKY130 amplifier oscillated rail to rail at about 20 MHz with it. A 10 by 10 um MIM capacitor is used instead, the only passive device in the cell. The settling bench below holds it, and with a 2 by 2 um capacitor (the fault small_miller_cap) the amplifier rings and the output current is 2.4 to 3.7 LSB off 450 ns after a word change on the SKY130 schematic.
- The amplifier's offset moves dbus away from obus in every mismatch sample, so its input pair is 4/4 um and its mirror load and second stage are 4/2 um. With a 1/4 um pair and a 2/1 um load, the dac bench with 40 samples at each corner on the schematic put the buses up to 31.6 mV apart on SKY130 and 11.9 mV on SG13G2. The present sizes give 9.7 and 4.5 mV (`signoff sim signoff/trim_KIT.toml dac --schematic --corner tt,ss,ff --samples 40`, the sizing of commit e7624d8 against that of 71fa54e).
- The mirror is long (L = 10 um) so that its gain depends little on the difference between its diode's VDS and the output's VDS at VDD/2.
- The SG13G2 ladder (PSP model) divides exactly once the buses are equal, within 0.1 percent. The SKY130 ladder (BSIM4 model) shows an error of 1 to 2 percent of a leg's current that depends on the unit's W/L and on the corner, so the SKY130 unit is wide (W/L = 32).

## Layout

The SKY130 layout is drawn by `haultrim/layout/` from Magic's device generators, with the floorplan in `haultrim/layout/dac.py`. Rows run from the rail's capacitor at the bottom, through the NMOS logic row (code buffers, NMOS halves of the sign switches, the mirror's off switch, amplifier tail and sink, bias NMOS), the amplifier's input pair and the sign mirror, to two nwells. The lower one, on vdd, holds the amplifier's load and second stage, both bias PMOS and the rail's PMOS. The upper one, on vddf and 1.6 um clear of the lower (the kit's nwell spacing is 1.27 um), holds a logic row (code buffers, PMOS halves of the sign switches, both bus devices, with the MIM capacitor to their left) and the ladder at the top. A floorplan row names its well net, a device whose bulk is not that net is refused, and consecutive rows of another well net start a new nwell. Tap rows lie between the device rows, and a closed p+ guard ring surrounds the cell.

- **Ladder.** The 13 units take one row of equal slots between two off dummies (mxl). The MSB leg takes the three middle slots with its upper unit (mu2) in the centre, so its centroid and that of the other ten units lie on the row's centre. The other ten are placed in the order with the smallest worst step error under a linear gradient along the row. To first order that error is 0.33 LSB per unit of relative gradient per slot, and `tests/test_dac_layout.py` computes it from a nodal model of the ladder and checks that no exchange of two units lowers it.
- **Sign mirror.** The two units of mirror_in and of mirror_out are placed in ABBA order between the two units of mirror_dummy, in equal slots, with the right half mirrored.
- **Amplifier input pair.** Its two devices are placed side by side with a dummy at each end, the second one mirrored.

Every port is labelled on metal2 in the top cell. The inner nets are labelled too, so that the dac bench can probe obus and dbus on the extracted netlist. The bounding box is 7367 um2, inside the design budget of 8000 um2 for the divider and sign circuit, and the extracted wiring adds 1081 fF (`signoff run signoff/trim_sky130.toml`, commit 5c1bcfa). `haultrim guardring build/layout/sky130/ht_dac.gds --cell ht_dac` finds every gate inside the ring.

## Results

The SKY130 figures come from `signoff run signoff/trim_sky130.toml` on the extracted netlist (capacitance only), and the SG13G2 figures from `signoff run signoff/trim_sg13g2.toml` on the schematic, both on the tree of commit 5c1bcfa and each pinned to two cores. drc and lvs passed on the SKY130 layout in the same run. The mismatch rows give the worst of 40 samples at each corner.

| Row | Limit | SKY130 tt | ss | ff | SG13G2 tt | ss | ff |
|---|---|---|---|---|---|---|---|
| dnl (LSB) | at most 0.25 | 0.025 | 0.030 | 0.071 | 0.067 | 0.048 | 0.086 |
| dnl_mc (LSB) | at most 0.25 | 0.224 | 0.187 | 0.223 | 0.085 | 0.061 | 0.109 |
| monotonic (LSB) | at least 0 | 0.975 | 0.970 | 0.982 | 0.984 | 0.978 | 0.987 |
| monotonic_mc (LSB) | at least 0 | 0.776 | 0.813 | 0.777 | 0.953 | 0.950 | 0.942 |
| step (uA) | 2.375 to 2.625 | 2.498 | 2.499 | 2.503 | 2.507 | 2.491 | 2.526 |
| fullscale_pos (uA) | 16.625 to 18.375 | 17.49 | 17.46 | 17.53 | 17.60 | 17.37 | 17.86 |
| fullscale_neg (uA) | 16.625 to 18.375 | 17.48 | 17.52 | 17.52 | 17.50 | 17.49 | 17.50 |
| bus_match (mV) | at most 5 | 0.012 | 0.016 | 0.006 | 0.32 | 0.61 | 0.21 |
| settle (LSB) | at most 0.1 | 0.017 | 0.021 | 0.0003 | 0.004 | 0.007 | 0.003 |

With the filtered rail and the comparator's keepers, `signoff run` of both configurations on the tree of that change, pinned to two cores each, gave on SKY130 dnl 0.025, 0.030 and 0.071 LSB, dnl_mc 0.146, 0.122 and 0.221 LSB, monotonic_mc 0.860, 0.878 and 0.856 LSB, bus_match 0.012, 0.016 and 0.006 mV and settle 0.022, 0.021 and 0.0003 LSB at tt, ss and ff. Step, full scale, dnl and monotonic moved by at most 0.0002 uA and 0.00002 LSB. The rows with mismatch moved more, because the extracted cell draws another set of 40 samples once devices are added (inferred, as for the comparator, and not tested). On SG13G2 every row of the table moved by less than 0.0004 in its unit.

- **Step and full scale.** By hand the step is Iref/8 = 2.5 uA and full scale 7 Iref/8 = 17.5 uA. Every step and full-scale figure above lies within 2.1 percent of that, and `tests/test_dac_bench.py` holds the SG13G2 schematic at tt to it within 3 percent. The largest departure is the SG13G2 positive full scale at ff, where the mirror's gain, the ratio of the two full scales, is 1.021.
- **Bus terminals (R7).** The bench prints both terminals at codes -7, -1, +1 and +7, and bus_match is the largest difference among them.
- **DNL with mismatch.** dnl_mc has the least margin of the rows. On SKY130 the worst sample lies at 0.224 LSB. The plan's budget expects 120 samples to stay under 0.25 LSB with a unit sigma of 1 percent, so this is about what it allows. The schematic with the same sizing (commit e7624d8) gave 0.133, 0.098 and 0.203 LSB at tt, ss and ff, because the extracted netlist numbers its devices in another order and draws other samples.
- **A second draw.** `signoff sim signoff/trim_sky130.toml dac --corner ff --seed 5813` on the extracted cell of commit a38410e gave one sample over the limit: 0.2587 LSB at sample 58130020, with the other 39 from 0.015 to 0.197 LSB (median 0.091). The sample's worst step is the MSB transition, 1.253 LSB from magnitude 3 to 4 on both signs, against 1.066 and 1.071 LSB without mismatch at ff, so the MSB leg's units carry it. The amplifier plays no part here. The sample's bus gap is 1.5 mV, and the same deck with the dump cascode's gate driven by an ideal amplifier (bus gap 0.045 mV) gave 0.2590 LSB. Over the 40 samples the DNL and the bus gap correlate by 0.09. `haultrim size dac --predict sizing/sky130/ht_dac.toml` puts the largest step sigma at ff at 0.085 LSB and a median worst of 40 samples at 0.200 LSB, with the amplifier's 2.7 mV offset sigma worth almost nothing at ff (119.6 mV of bus difference for 0.05 LSB). The sample's MSB step lies 0.19 LSB, or 2.2 of those sigmas, above its nominal value. The draw is listed in `signoff/pending` until the divider sizing step meets it and the locked draw together. CI does not run it, because a random draw is a score and not a gate.
- **Bus gap and full scale with mismatch.** These rows hold the cell without mismatch. Under mismatch the amplifier's offset leaves the buses up to 6.8 mV apart on SKY130 (sigma 1.4 mV) and 4.5 mV on SG13G2 (sigma 0.9 mV). The SKY130 case lies over the 5 mV of the DNL budget and is listed in `signoff/pending`. Full scale stays between 17.12 and 18.07 uA in every sample on both kits.
- **Wire resistance.** With ht_dac added to the resistance configuration, `signoff sim signoff/trim_sky130_rc.toml dac --corner tt,ss,ff` on the same layout gave a DNL of 0.027, 0.032 and 0.075 LSB with wire resistance extracted, against 0.025, 0.030 and 0.071 LSB with capacitance only. The 16 operating points of one corner took 5 to 10 minutes on one core, and in a CI run the configuration's stage grew from 197 to 510 s, so ht_dac is not part of the resistance configuration, and this check is a single run that is not repeated in CI.
- **Faults.** half_2m_width, sign_mirror_size and small_miller_cap were caught in both runs, failing dnl, fullscale_pos and settle respectively.

## Settling

The counter changes the word at the falling edge of the 1 MHz loop clock and the comparator decides at the next rising edge, so the divider has 450 ns of the half period in the plan's budget. `benches/dac_settle.sp` steps the word once a microsecond through a search with b3 = 1 from the reset word 0000, a restart and a search with b3 = 0, and reads the output current 450 ns after each change against its value 20 ns before the next. The restart counts one period later, because the counter's start pulse holds for a whole period. The figure is the largest error in LSB.

The transient integrates with Gear's method. With the trapezoidal rule, the current of the source that holds iout changed sign from one time point to the next after the restart word, by up to 9.5 uA either way, while every node stood still, and the figure read up to 7.5 LSB on SG13G2 at ff.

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

**On the extracted cell.** The SKY130 layout with the filtered rail still ends 2.95 steps at 0100 with the ripple, 1.058, 1.058 and 1.091 LSB at tt, ss and ff (`signoff run signoff/trim_sky130.toml` on the tree of this change, pinned to two cores). On the extracted tt deck vddf moved by 2.0 mV in the first 2 ns while vdd fell 52 mV, and Vout still rose by up to 3.2 mV in the first 2 ns. On the extracted cell with the first, smaller rail (0.5/2 um and 100 um2), which moved 3.3 mV there, moving the amplifier's load and second stage to a clean source made the search end at 0011 (0.041 LSB), and moving the bias branches alone left it at 0100, so on the extracted cell the amplifier is what remains: at the edge its second stage's gate follows vdd through the load, and the Miller capacitor carries damp with it. A fifth attempt, on that cell, put the amplifier on the filtered rail as well, with a stronger rail device (2/1 um) and 400 um2 of capacitor: the extracted cell then ended at 0011 at tt and ss (0.042 and 0.049 LSB) but still at 0100 at ff (1.088 LSB), while the amplifier's current left the rail 64 to 86 mV below vdd. It was not taken. The amplifier needs an output that holds to vss at the edge (for example a Miller capacitor returned to a node referred to vss through a cascode in the first stage), which is part of sizing the amplifier in the divider sizing step. Whether the SG13G2 first stage has the headroom for such a cascode at ss was not checked. Until then the SKY130 row stays in `signoff/pending` with its figures.
