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
