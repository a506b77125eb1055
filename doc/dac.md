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

- **Ladder.** Every ladder device is one unit, with its gate at vss and its bulk at vdd. iref feeds the top node, each node has a 2M leg (an upper unit over a pair of switch units) and a series unit to the next node, and the last node ends in a termination leg of two units to the dump bus. A switch unit is on with its gate at vss, like every ladder gate, and off at vdd. The division is then exact in any region of operation, as long as the output bus (obus) and the dump bus (dbus) sit at the same potential.
- **Bus devices.** obus leaves through a PMOS common-gate device whose gate is at vcas, and dbus through a second one whose gate (damp) is driven by the bus amplifier.
- **Bus amplifier.** A two-stage amplifier makes dbus follow obus: an NMOS pair with a PMOS mirror load, then a PMOS common-source stage with an NMOS sink, compensated by a MIM capacitor between the two stages' outputs.
- **Sign circuit.** With b3 = 0 a transmission gate passes the output bus current into iout. With b3 = 1 a second one passes it into the diode of a 1:1 NMOS mirror, whose output sinks the same current from iout, and an NMOS holds the mirror's gate at vss while b3 = 0.
- **Bias.** Two equal long PMOS with their gates at vss each set a current. One feeds the NMOS diode whose gate (vbn) sets the amplifier's tail and sink, the other an NMOS in triode with its gate at vdd, whose drain gives vcas (0.12 to 0.17 V over the corners of both kits).
- **Code buffers.** Each of b3..b0 drives two inverters, so the cell takes plain logic levels and each switch pair gets both polarities.

## Design choices

The choices below were made on earlier versions of the cell, with ngspice DC operating points of all 16 codes and 4 us transients of eight code changes at tt, ss and ff without mismatch. Those scripts were not kept in the repository, and the figures of the present cell come from the dac bench.

SG13G2 at ss (1.08 V, 125 C) sets the headroom. iout sits at 0.54 V, the sg13_lv_pmos needs 0.58 to 0.68 V of VSG between 2.5 and 17.5 uA even when wide, and the reference must keep about 0.15 V below vdd. So obus must lie between about 0.64 and 0.8 V, and the ladder may drop only about 0.15 V.

- The ladder gates sit at vss, which gives the ladder the most overdrive there is, and needs no bias of its own. The output device's gate needs a small positive voltage instead, because with its gate at vss the dump device would need its gate below vss at the ends of the range. Both biases come from a branch of their own rather than from iref, because every microampere taken from iref would leave the divider and lower full scale.
- A shared gate bias for both bus devices is not enough (design review R7), because the two carry 17.5 and 2.5 uA at the ends of the range. The amplifier's output must reach down to about 0.1 V to drive the dump device. A one-stage current-mirror amplifier reaches that far, but its gain of 50 to 100 left the buses 2 to 9 mV apart and the DNL at 0.07 to 0.18 LSB. So the amplifier has two stages.
- The two stages' outputs lie within a threshold of each other on both kits, so a MOS capacitor between them stays near depletion. A PMOS capacitor compensated the SG13G2 amplifier, but the SKY130 amplifier oscillated rail to rail at about 20 MHz with it. A 10 by 10 um MIM capacitor settles both kits to under 1 mV of bus difference within 450 ns of a code change, except at the two zero codes, where no current reaches the output bus and the amplifier rests at its rail. This is the only passive device in the cell.
- The mirror is long (L = 10 um) so that its gain depends little on the difference between its diode's VDS and the output's VDS at VDD/2.
- The SG13G2 ladder (PSP model) divides exactly once the buses are equal, within 0.1 percent. The SKY130 ladder (BSIM4 model) shows an error of 1 to 2 percent of a leg's current that depends on the unit's W/L and on the corner, so the SKY130 unit is wide (W/L = 32).

## Layout

The SKY130 layout is drawn by `haultrim/layout/` from Magic's device generators, with the floorplan in `haultrim/layout/dac.py`. Rows run from the NMOS logic row at the bottom (code buffers, NMOS halves of the sign switches, the mirror's off switch, amplifier tail and sink, bias NMOS), through the amplifier's input pair and the sign mirror, to the PMOS rows in one nwell: logic (code buffers, PMOS halves of the sign switches, bias PMOS), the amplifier's load and second stage with both bus devices and the MIM capacitor to their left, and the ladder at the top. Tap rows lie between the device rows, and a closed p+ guard ring surrounds the cell.

- **Ladder.** The 13 units take one row of equal slots between two off dummies (mxl). The MSB leg takes the three middle slots with its upper unit (mu2) in the centre, so its centroid and that of the other ten units lie on the row's centre. The other ten are placed in the order with the smallest worst step error under a linear gradient along the row. To first order that error is 0.33 LSB per unit of relative gradient per slot, and `tests/test_dac_layout.py` computes it from a nodal model of the ladder and checks that no exchange of two units lowers it.
- **Sign mirror.** The two units of mirror_in and of mirror_out are placed in ABBA order between the two units of mirror_dummy, in equal slots, with the right half mirrored.
- **Amplifier input pair.** Its two devices are placed side by side with a dummy at each end, the second one mirrored.

Every port is labelled on metal2 in the top cell. The inner nets are labelled too, so that the dac bench can probe obus and dbus on the extracted netlist. The bounding box is 7148 um2, inside the design budget of 8000 um2 for the divider and sign circuit, and the extracted wiring adds 1061 fF. `haultrim guardring build/layout/sky130/ht_dac.gds --cell ht_dac` finds every gate inside the ring.

## Results

Figures from the dac bench on the extracted netlist of commit 7a491b6, pinned on two cores: `signoff sim signoff/trim_sky130.toml dac --corner tt,ss,ff --samples 40 -j 2`. The same tree gave no violation in drc and matched 66 devices and 8 ports in lvs (`signoff run signoff/trim_sky130.toml --only drc,lvs,pex`). The mismatch columns give the worst of 40 samples at each corner.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| dnl (LSB) | at most 0.25 | 0.025 | 0.030 | 0.071 |
| dnl_mc, worst sample (LSB) | at most 0.25 | 0.143 | 0.203 | 0.212 |
| monotonic (LSB) | at least 0 | 0.975 | 0.970 | 0.982 |
| monotonic_mc, worst sample (LSB) | at least 0 | 0.868 | 0.860 | 0.876 |
| step (uA) | 2.375 to 2.625 | 2.498 | 2.499 | 2.503 |
| fullscale_pos (uA) | 16.625 to 18.375 | 17.49 | 17.46 | 17.53 |
| fullscale_neg (uA) | 16.625 to 18.375 | 17.48 | 17.52 | 17.52 |
| bus_match (mV) | at most 5 | 0.009 | 0.050 | 0.007 |

The schematic gives the same figures at tt without mismatch to four digits, because the bench is a set of operating points and wiring capacitance does not enter it. With mismatch the bus gap reaches 14.6 to 17.6 mV (sigma 3.4 to 4.1 mV), and at ss one sample's positive full scale is 18.82 uA. Neither is judged by a row, and both come from device mismatch, because the bench has no wiring resistance. Of the rows above, dnl_mc has the smallest margin.
