# Comparator sizing

`haultrim size comparator` sizes ht_comparator from equations on the gm/ID tables (`build/tables`) and the pair matching coefficients (`build/matching`). The topology is the one in `haultrim/netlist.py`. The sizer chooses the input pair and the preamplifier tail, and the other devices take a default table in `haultrim/size/comparator.py`, whose lengths are given in multiples of the kit's minimum length. Every figure is predicted at the corners of the kit's locked specification, with the input common mode at the corner's VDD/2.

```
python3 -m haultrim.cli size comparator --kit sg13g2                      # build/size/sg13g2/ht_comparator.toml, .json, .md
python3 -m haultrim.cli size comparator --kit sky130 --predict sizing/sky130/ht_comparator.toml --parasitics schematic
python3 -m haultrim.cli size compare REPORT.json RUN/spec/values.csv      # exit 1 outside a factor of two
```

`size compare` takes the netlist from the report's parasitics and refuses a values.csv of another netlist. `make predictions` holds the SKY130 record's layout prediction against the extracted offset bench of the last `signoff run signoff/trim_sky130.toml`, and the SG13G2 record's schematic prediction against its schematic sign-off run, so that no offset bench is run twice in CI.

## Model

The preamplifier tail has clk (VDD) on its gate and its drain near 0.2 V, so it works in triode. We take its current from the table's saturation current at VGS = VDD, scaled by the square-law triode factor f(x) = 2x - x², x = VDS/(VDD - VT), relative to the table's own VDS of VDD/2. The input devices have their sources at the tail node and their bulk at vss. Their threshold rises by (n - 1) times the tail voltage, with n = 1/(UT (gm/ID)max) from the table. The tail node is solved so that the tail and the pair carry the same current. For the hand sizing at tt this gives 64 uA and gm/ID of 18.1, against 80 uA and 17.7 from ngspice.

The preamplifier starts from a peak above VDD. When the pair's channel forms, the drain supplies 40 percent of its charge (Ward and Dutton partition in saturation) and lifts fn and fp, and mrp's gate-drain capacitance adds the clock's feedthrough. Wiring between fn and the tail node takes away its share of the tail node's fall. The pair's differential current then builds a difference of fn and fp that grows with their common fall from that peak. A capacitance C_fp between fn and fp carries no charge while the two fall together, and twice its value when they move apart, so the difference is divided by 1 + 2 C_fp / C_fn, with C_fn the capacitance of one side to every other net.

While fn and fp fall, mrl1 and mrl2 hold outp and outn against the latch PMOS, at first in triode. The model follows the outputs' common mode in time, with mrl's current from the table's saturation current scaled by the square-law triode factor (the overdrive taken smoothly through weak inversion) and the latch NMOS from its table. Along that path the difference of the outputs obeys

```
C_out,diff dV/dt = (gm_lp + gm_ln - gds_mrl) V + i(t)
```

where i(t) is the current difference that one mismatch injects and C_out,diff counts the coupling between outp and outn twice. An injection at time t grows until the decision by the exponential of the integral of (gm_lp + gm_ln - gds_mrl) / C_out,diff from t on, so the decision weighs it by w(t) = exp(-Φ(t)), with Φ(t) that integral from the moment fn leaves VDD, and w scaled to 1 at its peak. While gds of mrl exceeds the latch's transconductance, a later injection counts more, and once the latch regenerates an earlier one does. The pair's difference reaches the outputs through gm of mrl, and three integrals of the weight give the gain and the latch terms:

- conversion K = integral of w gm_mrl dt
- signal S = integral of w gm_mrl (V_peak - V_fn) dt
- span T = integral of w dt

The gain is A = (gm/ID)pair S / K / (1 + 2 C_fp / C_fn). The latch PMOS transconductance is taken at its bias before the release, where its table may be read.

The input-referred offset sigma is the root sum of squares of these terms, each for one sigma of a pair's mismatch (A_VT and A_beta are for the difference of a pair):

| Term | Input-referred sigma |
|---|---|
| input pair | sqrt(A_VT² + (A_beta/(gm/ID))²) / sqrt(WL) |
| preamplifier loads (mrp) | σVT,mrp · I_hold · t_edge / (C_fn,diff VDD) / A |
| reset pair (mrl) | sqrt(σVT² + (σβ/(gm/ID)rel)²) / A |
| latch PMOS | sqrt(((gm/ID)lp σVT)² + σβ²) · I_lp T / K / A |
| latch NMOS | sqrt(σVT² + (σβ/(gm/ID)ln)²) · (integral of w gm_ln dt) / K / A |

- mrp is off while the preamplifier integrates. Its mismatch only moves the moment at which it stops holding fn against the pair during the clock edge (t_edge = 100 ps in the bench), while the pair draws I_hold.
- The latch PMOS conducts I_lp with its gate near vss, in series with the latch tail in triode. Its current difference is injected for the whole span of the weight, while mrl converts the difference of fn and fp only as long as fn keeps it conducting. Wiring on outp and outn lengthens the weight's span and so raises this term, and wiring on fn lengthens the conversion.
- The latch NMOS conducts only once the outputs reach its threshold, late in the weight, so its term is small.

The decision delay at 10 mV overdrive is the sum of:

- the settling of the tail node, which floats up to about VCM/n during reset. The tail removes the source's 60 percent of the pair's channel charge and the overlap charge, at the tail's average current over that swing.
- the integration C_fn (V_peak - VT,mrl) / I_side.
- the release C_out VT,mln / I_lp, while the outputs rise to the latch NMOS threshold.
- the regeneration τ ln((VDD/2) / (G_rel A_d · 10 mV)), τ = C_out,diff / gm of the latch NMOS, G_rel = I_lp C_fn,diff / (I_side C_out,diff), A_d = (gm/ID)pair (V_peak - VT,mrl) / (1 + 2 C_fp / C_fn). The latch PMOS sits near VSG = 1 V then, inside the SKY130 pfet's irregular band at some corners, so its transconductance is left out on both kits and τ is an upper bound. The offset terms use the small-signal weight above instead.
- the SR latch and buffer, each stage moving its node by VDD/2 at its driver's saturation current, the two series PMOS at half of one. The keepers of sr1 and sr2 are left out; each adds only the drain of a 0.5 um PMOS at sr1 or sr2, and takes from the NMOS that pulls q or qb down at most the 10 to 12 uA it carries at ff (Trim counter and loop model, Runs that stop).

Capacitances come from the tables' Cgg/W and Cgd/W, mrl's gate averaged over the fall of fn. `--parasitics schematic` adds no wiring and is the one to hold against a schematic simulation. `--parasitics layout` (the default) adds the wiring of the extracted SKY130 layout of the hand sizing, one side of each pair, and is the one to hold against an extracted netlist:

| Net | To nets that hold still (fF) | To the tail node (fF) | To the other side (fF) |
|---|---|---|---|
| fn, fp | 11.9 | 4.0 | 5.4 |
| outp, outn | 25.8 | | 9.0 |

The coupling from fn to outn (1.7 fF) counts with the still nets, because outn stays near vss while fn falls. SG13G2 has no layout yet and takes the same wiring.

The supply rejection is 20 log10(0.05 VDD / dVos), with dVos the root sum of squares of each term's shift for one sigma of its mismatch. The tables end at the corner's VDD, so the shift is taken at VDD 5 percent low and assumed to mirror at 5 percent high. The report gives it for one sigma and for the median worst of 40 samples (2.38 sigma), which is what the psrr row reads.

PMOS currents and transconductances are read only on the strong-inversion side of the gm/ID peak and outside the bands where gm/ID rises again, and a read elsewhere raises. Capacitances and a current at a given VSG inside a solve are read without that check.

## Search

The sizer tries input pairs of L from the shortest length of the matching fit (0.5 um) to 2 um, fingers of 1 to 8 um, and 1 to 8 fingers in 2 to 4 units a side, with the pair's fingers a multiple of 8 in all. Tails are a single finger of 0.5 to 4 um, L up to 1 um. The candidates are taken in order of the cell's gate area. One whose pair threshold mismatch alone exceeds the sigma budget is skipped, the others are evaluated at ss first. The first area that meets the budget at every corner is kept, and among equal areas the least tail current at tt. The loads term needs a nested solve, so a candidate is first judged without it, and the term is added only where the rest meets the budget. The budget is 2 mV of offset sigma and 4.5 ns of delay at the worst corner, with the layout wiring. When no candidate meets it, the command exits with 1 and names the binding constraint.

The delay budget was 5 ns until the first SKY130 trial from the present model. A probe of the offset bench decides far below 10 mV of overdrive, where the regeneration adds to the delay at 10 mV, and that trial (4.80 ns predicted at ss) sent most of its ss probes past the bench's 6 ns window. Its sign-off was voided on one of those reruns by an ngspice step error at the window's end, since mended in the bench (doc/comparator.md), and the delay keeps half a nanosecond more margin. With the layout wiring no pair and tail of the grid meets 2 mV and 4.3 ns together.

The pair is kept within the lengths of the matching fit because shorter SKY130 nfets match worse than A_VT says (doc/matching.md).

## Caveats

- The schematic's psrr was not held against the present model. On the extracted netlists it lies within 2 dB, lower on the hand sizing and at most 1.1 dB higher on the trial.
- The wiring of the prediction is the hand sizing's. The trial's own layout carries about 40 percent more on fn, and its sigma at ss lies 12 percent above the prediction with the hand sizing's wiring.
- The extracted fingers' extra threshold spread (above) is not a term of the model.
- The wiring of the SG13G2 prediction is borrowed from the SKY130 layout.
- The matching coefficients are from tt, and are used at every corner.
- The sizer now takes about 30 s for SKY130 and 14 s for SG13G2 on one core, against 5 s before, most of it in the release integral.

# Divider sizing

`haultrim size dac` sizes ht_dac from the same tables and matching coefficients. It chooses the sign mirror, the sign switches, the dump cascode (cg_dump) with the margin follower, the output cascode (cg_out), the bus amplifier and the ladder unit, in that order, with the replicas of both bus devices following cg_out and cg_dump and the amplifier's tail and sink following the reference diode. The reference and replica chain's other devices and the code buffers come from the default table in `haultrim/size/dac.py`. Every figure is predicted at the corners of the kit's locked specification, with Iref at 20 uA and iout at VDD/2 as in the dac bench.

```
python3 -m haultrim.cli size dac --kit sg13g2                                        # build/size/sg13g2/ht_dac.toml, .json, .md
python3 -m haultrim.cli size dac --kit sky130 --predict sizing/sky130/ht_dac.toml    # build/size/sky130/ht_dac_prediction.json, .md
```

## Model

The ladder is solved in the pseudo-voltage form of Bult and Geelen. A unit with its gate at vss carries F(source) - F(drain), where F is the table's current at the terminal's VSG and at its VSB, the terminal's distance from vdd. The tables hold a body sweep for this, ID/W at VSB from 0 to 3/4 VDD in eighths of VDD, and F is interpolated in its logarithm along VSB. The ladder is then a linear network of equal conductances in F, and with both bus terminals at one F it divides Iref exactly in eighths at any potential. The node potentials follow from F, which gives n0 and the ladder's drop above the output bus.

- Mismatch. A unit's current sigma is the root sum of squares of its beta sigma and its threshold sigma times the sensitivity of F(source) - F(drain) to a common shift, taken at the potentials of the unit's own terminals. The Monte Carlo draws every unit's conductance, the mirror's beta and threshold and one offset of the bus amplifier, 20000 draws from seed 8101. The offset sigma is that of the input pair and of the mirror load referred to the input by the ratio of their gm/ID, each side at half of the tail, a copy of Iref. The offset moves the dump bus's F by the unit's dF/dV at the bus level of each code and sign, because the bus moves with the code and the ladder's end conducts more where the bus is high. The DNL figure is the 95th percentile of the worst of 120 samples, the 40 samples at each of the three corners of the dnl_mc row, taken over the three corners' draws together: the level x at which the product over the corners of F(x) to the 40th power is 0.95, F being a corner's share of draws with a DNL of at most x. Each draw carries the mirror's gain at each code, the model's systematic error, at its own code. The report also gives the median worst of 40 at each corner, which is the one to hold against one corner of the dac bench, and the 95th percentile of the worst of 40.
- Sign mirror. The gain at each code's current is 1 + (gds/ID)(VDD/2 - VGS) from the NMOS table, read at 4 um with the current and gds scaled by length for a longer device. The nominal DNL is that of an exact ladder with these gains on the positive half.
- Output bus. cg_out is solved in the same form, F(obus) - F(ocas) with its gate at vcas, at every code of either sign, so it may work in saturation or in triode. ocas lies a switch drop above iout (VDD/2) for a negative code and above the mirror's diode for a positive one. The tables hold VDS = VDD/2, while cg_out works at 0.03 to 0.3 V, so F(obus) is scaled by exp(-(gds/ID)(VDD/2 - VDS)) from the table's gds/ID. Without this the short SKY130 cg_out of the hand sizing put the bus up to 0.12 V low. vcas is solved from the bias devices: rin from the reference diode at Iref, vmar from the margin follower at the margin sink's copy, vrep from the dump replica with its gate at vmar, and vcas a VSG of the output replica below vrep, every current a copy of Iref by W/L.
- Sign switches. The drop of one transmission gate of the hand sizing (sign_p 4 um, sign_n 2 um, minimum length) is a table of ngspice figures, scaled by width. We read it back as v(ocas) - v(iout) at codes -1 and -7 from the dac bench's deck at every corner of both kits, and it agrees within 0.3 mV. The gate that ends at the mirror's diode is scaled by the ratio of the two gates' drops in the pseudo-voltage form. That form gives only 0.3 to 0.7 of the measured drop of these short switches, but it follows the change of common mode.
- Bus amplifier. The tail and the sink are copies of the reference diode ref_in at its length and finger width, 2.5 and 5 uA. Each side of the input pair carries half the tail; its common source is solved from the table's body sweep with its gates at the bus's lowest and highest level, and the load's diode, the second stage (at the sink's current into damp) and the filtered rail (filter_res at the amplifier's 7.5 uA) from the PMOS table at their own VDS. The tail's VDS over its saturation voltage at the lowest bus, and the pair's VDS over its own at the highest, are the headroom. The second stage's gate afirst differs from the load's diode aload, and the first stage holds that difference through its gain gm_in/(gds_in + gds_load), so the buses stand (aload - afirst)/gain apart without mismatch, obus above dbus where afirst lies below aload; that gap enters the nominal DNL and every draw at each code's bus level. The loop from damp through cg_dump (a follower of gain gm/(gm + gmb)), dbus and the amplifier back to damp has the first stage's gm over the Miller capacitor, a second pole at damp with cg_dump's gate and amp_out's gate at afirst (cgg from the tables), and a right-half-plane zero gm_out/Cc; its phase margin is taken with the capacitor at the kit's low corner. At +0 the amplifier rests at its rail, damp at vss and afirst at vddf, and the recovery is the time that the tail's current takes to slew the capacitor, at its high corner, from vddf - 0 to afirst - damp. The MIM capacitance is the kit's area density and edge change at its low, typical and high corners (SKY130 cap_mim_m3_1: 1.78, 2.0 and 2.23 fF/um2; SG13G2 cap_cmim: 0.9, 1 and 1.1 times 1.5 fF/um2 with 40 aF/um of perimeter).
- Dump cascode. cg_dump must carry 17.5 uA from the output bus's lowest level (codes -1 and +1) with its gate at or above 0.1 V, the lowest output of the bus amplifier. With the replicas the bus there stands a VSG of the dump device above vmar, so damp stays near vmar whatever the size, and the floor is met through the margin follower's width. At -0 all of Iref goes to the dump bus while the output bus stands at iout's level, VDD/2, and cg_dump must carry Iref from there with its gate at or above the same 0.1 V, or the amplifier rests at its rail until the step to -1; damp at -0 is that gate voltage, reported as 'rail' where no gate above vss carries Iref. At +0 the mirror's diode pulls the output bus down and the amplifier rests at its rail on either kit; the dac_settle bench holds both recoveries (doc/dac.md, Settling).

The limits are:

| Limit | Value | Binding name |
|---|---|---|
| unit current sigma, every unit at every corner, only when asked for (`--sigma`) | none by default | unit_sigma |
| n0 below VDD, left to the reference | at least 0.2 V | headroom |
| cg_dump gate at 17.5 uA, codes -1 and +1 | at least 0.1 V | damp |
| cg_dump gate at Iref from VDD/2, code -0 | at least 0.1 V | damp_zero |
| vcas, the drain of the replica's NMOS sink | at least 0.1 V | vcas |
| sign switch drop at full scale | at most 20 mV | switch_drop |
| mirror gain sigma at full scale | at most 0.5 percent | mirror_sigma |
| mirror gain error at full scale | at most 1.5 percent | mirror_error |
| DNL from the mirror's gain at each code | at most 0.05 LSB | mirror_dnl |
| DNL, 95th percentile of the worst of 120 samples | at most 0.25 LSB | dnl |
| time for one step's current to charge the sign mirror's gates | at most 225 ns | mirror_charge |
| unit W/L on SKY130 | at least 32 | aspect |
| gate area of the cell | at most 8000 um2 | area |
| amplifier offset sigma, every corner | at most 5 mV | amp_offset |
| tail's and pair's VDS over their saturation voltage, lowest and highest bus | at least 0 V | amp_saturation |
| systematic gap between the buses, either sign | at most 2 mV | amp_gap |
| phase margin of the amplifier's loop, capacitor low | at least 45 degrees | phase_margin |
| recovery from the rail, capacitor high | at most 225 ns | amp_recovery |

The amplifier's offset limit is the plan's design budget (the plan, Design budgets): the random part of the DNL budget, (0.25 - 0.05)/3.52 = 0.057 LSB a sigma, at the 0.05 LSB that 5 mV between the buses gives, so about 5 mV. The DNL of the Monte Carlo, with that offset in every draw, still binds the ladder unit, so a smaller offset is not needed where the unit's own spread sets the DNL: on the sized SKY130 cell an offset of 5 mV added to the amplifier's input (a source in series with the dbus gate, in scratch copies of the dac deck of `signoff sim signoff/trim_sky130.toml dac --schematic --corner tt,ss,ff --samples 0` on the earlier amplifier) moved the DNL from 0.080, 0.086 and 0.039 LSB to 0.078 and 0.082, 0.080 and 0.092, and 0.038 and 0.040 LSB for +5 and -5 mV, where the model gives 0.008, 0.032 and 0.002 LSB for 5 mV alone. The gap's limit of 2 mV leaves the bus_match row's 5 mV a margin where the bench's gap exceeds the model's, by up to 2.5 times at ss. The phase margin of 45 degrees is the model's, which lay 10 to 20 degrees under the ac runs of the sized amplifiers (Checks against ngspice, The bus amplifier). The recovery's 225 ns is the half of the loop's 450 ns that the mirror's charge leaves.

The DNL limit is the row's own 0.25 LSB at the 95th percentile, with the systematic error inside the draws (design review W4). The unit sigma of 1 percent was the first plan's budget and is no longer a limit: the hand sizing's unit spread by 3.7 percent and met the row, while a wide unit behind an amplifier with 8 mV of offset missed it. BSIM4 divides the SKY130 ladder with an error that depends on the unit's length and W/L (doc/dac.md, The ladder's division), which the pseudo-voltage model does not hold, so the SKY130 unit is held to a length of at least 1 um and a W/L of at least 36, where a sweep of units on the dac bench left the longest step nearest to the average.

## Search

The mirror is the one of least VGS at full scale at ss, then least area, that meets its limits at every corner, with L from 2 to 10 um, one finger a unit and two units a side. Its limits include the time that one step's current, 2.5 uA, takes to charge its gates from vss to their VGS at one step (mirror_charge): at +0 the mirror carries nothing, and at +1 the step must first charge the gates of its diode and output before any current reaches iout. The time is the tables' gate charge, cgg integrated from 0 to that VGS over the widths of the diode and the output, divided by the step; half of the 450 ns that the loop leaves for settling is allowed to it, the rest to the amplifier's recovery. Without this limit the sizer chose two units of 10/8 um on SKY130, and the schematic's error 450 ns after the step from +0 to +1 was 0.067 to 0.09 LSB at ss, near the settle row's 0.1 LSB, against 0.027 LSB with 4/10 um and 0.034 LSB with 8/8 um (scratch copies of the dac_settle deck of `signoff sim signoff/trim_sky130.toml dac_settle --schematic --corner ss --samples 0` with each mirror; the copies were not kept). The switches are the hand sizing's transmission gate repeated until the drop is met. cg_dump, with its replica, is the one of least area, then fewest fingers, whose output bus at codes -1 and +1 at ss lies within 10 mV (BUS_SLACK) of the lowest that any candidate gives, among those that keep damp at or above 0.1 V at every corner both at codes -1 and +1 (17.5 uA) and at -0 (all of Iref from VDD/2, where the output bus stands at iout's level; damp_zero), with the margin follower at its default size, with fingers twice as wide, or with twice as many of those. The follower's fingers stop at 8 um, the widest NMOS of its row, so that the row keeps every device within reach of its substrate taps (LU.2 on SKY130). Every candidate is held at every corner before the lowest bus is taken. cg_out is the one of least area, then fewest fingers, whose output bus at full scale at ss lies within 10 mV of the lowest, among those whose replica keeps vcas at or above 0.1 V at every corner, where the replica's NMOS sink, a copy of Iref like the amplifier's, stays in saturation. Both bus devices may be as short as the kit allows. A wider bus device lowers its bus by a few millivolts once it is in triode, and adds capacitance at the bus and at the amplifier's output.

Three faults of earlier versions of this search were found on the bench, in `signoff run signoff/trim_sky130.toml` on earlier trees of this change:

- cg_out was held to at least 0.5 um, for the tables' VDS of VDD/2. With 16 fingers of 10/0.5 um, the lowest bus, the extracted cell's error 450 ns after the step from -0 to -1 was 0.103 LSB at tt, over the settle row (a run whose log was not kept); the slack then chose 8 fingers of 6/0.5 um.
- The lowest bus of cg_dump was taken among the candidates that met the floor at ss alone. That bus belonged to a candidate that missed the floor at another corner, every candidate that met it at all corners lay outside the slack, and the least area among them won: 8 fingers of 1/0.18 um, which put the output bus at codes -1 and +1 at 1.015 V at ss against 0.86 V with the hand sizing, left the amplifier's input pair less headroom, and gave bus_match 5.18 mV at ss, over the row's 5 mV. `tests/test_size_dac.py` now holds the choice with a candidate that meets the floor at ss but not at ff.
- With that mended, cg_dump came out at 8 fingers of 10/0.25 um behind the 0.5 um cg_out. It could not carry Iref from VDD/2 at -0 with its gate above vss, and the amplifier rested at its rail there: in the dac_settle deck at ff damp stood at vss with dbus 0.10 V above obus before the step to -1, and the error 450 ns after that step was 0.094 LSB at ff and 0.085 LSB at ss with the capacitors high. With the 0.5 um floor no cg_dump met a floor of 0.1 V at -0 together with the floor at -1 and +1: the replicas stand the bus at -1 a VSG of cg_dump above vmar, and a long replica of cg_out, whose VSG sets vcas below that, leaves room only for a long cg_dump. The same record put both buses about 0.15 V above the hand sizing's, and at the slow and cold crossing (`signoff sim signoff/cross_sky130.toml dac --corner ss_cold --samples 0`) its full scale fell to 11.93 and 11.92 uA against 16.05 and 16.15 uA with the hand sizing. The 0.5 um floor was dropped: the model holds the hand sizing's minimum-length cg_out within 50 mV of the bench (Checks against ngspice), and the floors on damp at -0 and on vcas took its place.

The bus amplifier is chosen after both bus devices, whose levels it works under, and before the unit, whose DNL its offset enters. Its input pair and load are the pair of least gate area, then least offset, among NMOS pairs and PMOS loads of one to four fingers of 1 to 8 um and 0.5 to 8 um long, whose offset sigma stays within 5 mV and whose tail and pair stay in saturation at every corner. The second stage is one to eight fingers of 2 to 8 um, 0.5 to 2 um long, and the Miller capacitor a plate of 4 to 40 um a side, square up to 10 um on SKY130 and widened at 10 um of height beyond, because its layout draws the plate beside a row of PMOS between two rows of N-taps and a 12 um square put those PMOS more than 15 um from a tap (LU.3). For each second stage whose gap stays within 2 mV at every corner the least plate that keeps the phase margin is taken, if its recovery fits, and the second stage of the least gap (to 0.1 mV), then the least plate, then the least gate area wins. A second stage at the load's current density leaves no systematic gap, and where the first stage loses its gain it leaves damp between its rails. An earlier version of this search took the least plate first and chose, on SKY130, eight fingers of 2/0.5 um, four times the load's density, with a 10 by 10 um plate; its extracted cell signed off at the locked corners, but at the slow and cold crossing, where the pair has no VDS left (`haultrim:slow-cold-starvation`), that stage pulled damp to vddf, cut the dump device off and sent nearly all of Iref to the output at every code: a DNL of 5.97 LSB and a full scale of 19.07 uA (`signoff sim signoff/cross_sky130.toml dac --corner ss_cold --samples 0`). The balanced stage, four fingers of 2/1 um, gives 0.089 LSB and 15.93 uA there on the schematic, the same as the default table's amplifier.

The unit is the one of least gate area, then least drop, then fewest fingers, among those that meet the headroom, the W/L and the area at every corner and whose 95th percentile of the worst DNL of 120 samples lies within 0.25 LSB; the DNL need not fall as the unit widens, so the candidates are taken in order of area and the first area with a unit that passes wins. Finally every limit is held again on the whole record at every corner. When a step finds nothing, the command exits with 1 and names the limit that most candidates missed.

The first version of this search took the amplifier from the default table and its gap without mismatch from a table of dac bench figures (0.36, 2.08 and 0.22 mV on SKY130 and 1.01, 2.29 and 0.60 mV on SG13G2 at tt, ss and ff, with the hand sizing at commit 1ded309). The gap is now the model's, at each corner.

The plan's design budget holds the bus terminals within 5 mV for 0.05 LSB. Where the bus is high the ladder's end is in triode and few units tolerate that, so a difference of 5 mV is reported at the worse of the bus's lowest and highest level (DNL at 5 mV, and the difference that gives 0.05 LSB) and is not a limit. The random part of the difference enters the Monte Carlo through the amplifier's offset, at each code's own bus level.

## Checks against ngspice

The first model predicted a unit current sigma of 3.5, 2.8 and 3.2 percent (tt, ss, ff) for the SKY130 hand sizing and a median worst DNL of 120 samples of 0.22, 0.73 and 0.51 LSB, while the dac bench with 40 samples a corner gives a worst DNL of 0.132, 0.183 and 0.203 LSB. We measured each part of the model against ngspice, on the netlists of the committed records as `make netlists` wrote them at commit 7b8af71, with the kit's mismatch set up as `signoff sim` does it.

- Unit sigma. One deck holds 100 copies of the unit at each of the 20 conducting positions of codes -7 and +1, each held at the dac bench's potentials of that position (seed 21). The model's sigma at the same potentials lies between 0.94 and 1.38 of the measured one on SKY130 and between 0.86 and 1.08 on SG13G2, at every corner. The largest is 3.7, 3.0 and 5.0 percent on SKY130 and 1.0 percent on SG13G2, so the unit sigma was never the cause.
- Ladder. 100 ladders with both buses held at 1.037 V (SKY130 tt, seed 31) give leg current sigmas of 1.11, 1.98, 2.34 and 2.43 percent (MSB, b1, LSB, termination), against 1.10, 1.81, 2.35 and 2.37 percent from the model's Monte Carlo with its own unit sigmas. The mapping from unit sigma to leg currents holds.
- Forward current. The first model took the body effect from the square-root law with the weak-inversion slope factor. It put the SKY130 unit's current at 0.3 to 0.6 of ngspice's between VSG 0.8 and 1.2 V, and that of the short cg_dump at a hundredth. With the body sweep the unit lies within 0.8 to 1.1 and cg_dump within 0.93 to 0.96 (`tt`, gate at vss, drain 0.4 V below the source).
- Bus levels and damp. The first model put obus up to 0.22 V above the bench (SKY130 +7 at ss) and damp near 0 V. A wide cg_out in triode at full scale holds the bus a few millivolts above ocas, not a saturation voltage above it, and cg_dump's gate followed the body effect's error.
- Amplifier offset. The bench's bus difference spreads with a sigma of 7.1 to 8.6 mV on SKY130 and 4.3 to 4.6 mV on SG13G2, against 2.9 and 2.6 mV from the input pair alone. With the mirror load the model gives 6.8 to 7.9 mV and 3.7 to 4.0 mV.
- DNL. The first model applied the amplifier's offset at the steepest bus level to every code. At ss on SKY130 that level is the +7 bus, where the ladder's end is in triode, while most codes sit 0.2 V lower. The offset is now applied at each code's own level.

The measured figures of the hand sizings (`tests/cases/dac_measured.json`) are held by `tests/test_size_dac.py`, the unit sigma within a factor of 1.5 and the bus within 50 mV; the bus levels were measured again on the cells with the bias from Iref (Bias from Iref and the reported figures, below), and the unit sigma stays the earlier unit's, which the test sizes the unit to. The model of that time (commit 0e90e6b, `size dac --kit KIT --predict sizing/KIT/ht_dac.toml`) against the dac bench with mismatch, `taskset -c 2,3 signoff sim signoff/trim_KIT.toml dac --schematic --corner tt,ss,ff --samples 40 -j 2`:

| Kit | Corner | obus at -7, -1, +1, +7, predicted (V) | obus, bench (V) | damp, predicted at 17.5 uA (V) | damp, bench at +1 (V) | DNL, median worst of 40, predicted (LSB) | DNL, worst of 40, bench (LSB) | DNL, first model (LSB) |
|---|---|---|---|---|---|---|---|---|
| sky130 | tt | 1.026, 0.971, 0.880, 1.085 | 1.037, 0.942, 0.897, 1.078 | 0.138 | 0.159 | 0.170 | 0.132 | 0.223 |
| sky130 | ss | 0.917, 0.864, 0.775, 1.103 | 0.950, 0.843, 0.762, 1.082 | 0.164 | 0.143 | 0.225 | 0.183 | 0.729 |
| sky130 | ff | 1.103, 1.060, 0.942, 1.069 | 1.104, 1.030, 0.980, 1.094 | 0.156 | 0.205 | 0.200 | 0.203 | 0.509 |
| sg13g2 | tt | 0.651, 0.623, 0.538, 0.624 | 0.661, 0.613, 0.544, 0.631 | 0.096 | 0.100 | 0.086 | 0.108 | 0.136 |
| sg13g2 | ss | 0.617, 0.571, 0.508, 0.698 | 0.645, 0.567, 0.512, 0.691 | 0.091 | 0.095 | 0.066 | 0.074 | 0.147 |
| sg13g2 | ff | 0.698, 0.683, 0.546, 0.606 | 0.689, 0.665, 0.555, 0.620 | 0.104 | 0.108 | 0.140 | 0.145 | 0.203 |

- The bus lies within 38 mV of the bench at every code and corner. The DNL of the first model is its median worst of 120 samples, the others are of 40.
- n0 lies within 10 mV of the bench on SKY130 at tt (1.213 to 1.219 V against 1.218 to 1.223 V).
- The median DNL of a sample is 0.054, 0.076 and 0.085 LSB on the SKY130 bench and 0.070, 0.051 and 0.096 LSB on SG13G2. The model's mean is 0.070, 0.093 and 0.083 LSB and 0.040, 0.033 and 0.058 LSB. On SG13G2 the mirror's gain at 2.5 uA is low in the model (below), which the sample DNL carries.
- SG13G2 misses the damp floor at ss and tt in the model (0.091 and 0.096 V) and at ss on the bench (0.095 V at +1), while the bench holds the buses within 0.46 mV there. The floor is that of the amplifier's sink in saturation, which the bench shows to be soft.

### The bus amplifier

The amplifier's model was held against three kinds of run on the schematic at tt: the sized amplifier of each kit, the SKY130 one with the second stage that an earlier version of the search chose (eight fingers of 2/0.5 um with a 10 by 10 um plate, below), and the earlier amplifier of the default table (an 8/4 um pair, a load of two fingers of 8/2 um, a second stage of four fingers of 8/2 um and a 10 by 10 um plate) on both kits. The runs are recorded in `tests/cases/dac_measured.json` (`amplifier` and `loop`), and `tests/test_size_dac.py` holds the model to them.

- Phase margin. `tests/cases/amp_loop.sh` writes decks from the dac deck of `signoff sim signoff/trim_KIT.toml dac --schematic --corner tt --samples 0`, with an ac source of 1 V in series with cg_dump's gate, and runs an ac analysis at codes -1, -7, +1 and +7; the loop gain is -v(damp)/v(gate). The default table's amplifier had 18.8 to 24.2 degrees on SKY130 and 19.3 to 28.8 on SG13G2, where the model at the typical capacitor gives 28.2 and 12.3; the sized amplifiers have 60.3 to 62.8 degrees on SKY130 and 69.1 to 73.1 on SG13G2, where the model gives 50.1 and 53.3 (the SKY130 one with the earlier second stage 60.3 to 64.8, model 50.5). At ss and ff the sized amplifiers gave 59.9 to 74.1 degrees on SKY130 and 66.7 to 76.2 on SG13G2. The test holds the least margin of the four codes within a factor of two of the model's.
- Recovery. `tests/cases/amp_recovery.sh` adds to the dac_settle deck of `signoff sim signoff/trim_KIT.toml dac_settle --schematic --corner tt --samples 0` the time from the step from +0 to +1 at 2 us until damp first reaches 90 percent of its settled value: 229 ns on SKY130 (234 ns at ss and ff) and 79 ns on SG13G2 (90 and 69 ns), where the model at the typical capacitor gives 160 and 57 ns. The model leaves out the time that obus takes to rise before the amplifier turns, so it lies 1.4 to 1.5 times under the bench, and the SKY130 bench's recovery lies just over the 225 ns that the budget leaves it; the error 450 ns after the step is 0.001 to 0.003 LSB there, because the mirror's charge and the recovery overlap. damp stood at 2 to 50 uV and afirst at the filtered rail before the step, as the model starts.
- Gap. obus - dbus at codes -1 and +1 of the dac bench without mismatch was -0.14 and -0.25 mV on SG13G2 at tt, where the model gives -0.17 mV, and -0.89 and -1.49 mV on the SKY130 cell with the earlier second stage, where it gives -1.21 mV; the test holds both in sign and within a factor of two. On the SKY130 record, whose second stage works at the load's current density, the model gives -0.008 mV and the bench +0.48 and +0.45 mV: the model puts the load's diode 92 mV low (below), which a second stage at four times the density hid. That case is an expected failure and stands as `haultrim:amplifier-gap`. At ss and ff the bench gave +0.71 and +0.62 and +0.35 and +0.33 mV on SKY130 and -0.22 and -0.40 and -0.07 and -0.15 mV on SG13G2, against -0.16 mV in the model at both.
- Operating point. aload, afirst, vddf and the pair's common source at codes -1 and +1, printed by the same ac decks' operating point: the model's afirst lies within 50 mV, vddf within 15 mV and the common source within 30 mV on both kits, and aload within 30 mV on SG13G2 and 92 mV under the bench on SKY130, where the load is two fingers of 1/1 um and its narrow width raises its threshold beyond what the tables, taken at one width, hold. The test holds the gate voltages within 0.1 V and the rail and common source within 30 mV. The pair's margin over saturation is taken with aload, so the SKY130 model leaves it about 90 mV less than the bench.
- Offset. An offset of 5 mV in series with the dbus gate moved the DNL by at most 0.006 LSB (Limits, above), where the model's DNL at 5 mV between the buses is 0.002 to 0.032 LSB; the offset sigma against the bench's bus difference is held by the `mismatch` cases below.

## Bias from Iref and the reported figures

The step that took the divider's bias from Iref (doc/dac.md, Bias from Iref) changed the model with it: vcas is solved from the bias devices instead of taken from a table of bench figures, the amplifier's tail is a copy of Iref, the replicas follow the bus devices, and the unit is bound by the 95th percentile of the worst DNL. Each figure that `size dac` reports is held by `tests/test_size_dac.py` against the cases in `tests/cases/dac_measured.json`, or is named here as not held:

| Figure | Held against | Band | Case |
|---|---|---|---|
| obus at -7, -1, +1, +7 | dac bench without mismatch, every corner of both kits | 50 mV | `buses` |
| rin, vmar, vcas | operating point of the dac deck at code -1 | 30 mV for rin, a quarter for the others | `bias` |
| damp | the lower of damp at codes -1 and +1 in the same operating point | a quarter | `bias` |
| unit current sigma | 100 copies of the earlier unit at the bench's potentials | a factor of 1.5 | `units` |
| amplifier offset sigma | sigma of dbus - obus at code -1 over the sign-off run's 40 samples | a factor of 2 | `mismatch` |
| DNL, median worst of 40 | worst of the sign-off run's 40 samples at the same corner | a factor of 2 | `mismatch` |
| step and full scale | Iref/8 and 7 Iref/8 by hand | 5 percent, the rows' own band | none |
| mirror gate charge at one step | time to 90 percent of the output current of a transient of the mirror alone, 2.5 uA into its diode, SKY130 tt | a factor of 1.5 (0.91 of the transient) | `charge` |
| bus gap without mismatch | obus - dbus at codes -1 and +1 of the dac bench without mismatch, tt, both kits | the same sign and a factor of 2 | `amplifier` |
| amplifier's phase margin | least margin of codes -1, -7, +1 and +7 in an ac run of the loop (`tests/cases/amp_loop.sh`), tt, the sized and the earlier amplifier of both kits, the model at the typical capacitor | a factor of 2 | `amplifier`, `loop` |
| amplifier's recovery from the rail | time from the step from +0 to +1 until damp reaches 90 percent of its settled value (`tests/cases/amp_recovery.sh`), tt, both kits, the model at the typical capacitor | a factor of 2 | `amplifier` |
| aload, afirst, vddf and the pair's common source | operating point of the ac decks at codes -1 and +1 | 0.1 V for the gates, 30 mV for the rail and the source | `amplifier` |
| damp at -0 | an intermediate sized SKY130 cg_dump (8 fingers of 10/0.25 um) that the model finds unable to carry Iref from VDD/2, whose extracted cell rested at its rail at -0 at ff; and the hand sizing's short cg_dump, 0.13 to 0.23 V on the bench | rail where the bench is at its rail; 0.1 to 0.25 V for the hand sizing | `zero` |

Not held, and why:

- **DNL without mismatch.** The model divides exactly and takes only the mirror's gain and the amplifier's gap, so it gives 0.006 to 0.009 LSB on SKY130 against 0.033 to 0.048 LSB on the bench of the sized record (0.030 to 0.050 LSB with the hand sizing), whose BSIM4 ladder divides with an error of its own. It is reported because the nominal errors enter the Monte Carlo at their codes, and it is a lower bound.
- **The 95th percentile of the worst of 120.** No bench run has 120 samples at a 95th percentile; the median worst of 40, which the same Monte Carlo gives, is held instead.
- **n0 and the headroom.** Held only at tt on SKY130 with the earlier bias (within 10 mV, Checks against ngspice above); the PMOS copy that now feeds n0 is not in the model, which takes n0 as the ladder's top with Iref forced in.
- **Settling.** The error 450 ns after a word change is not modelled; the phase margin and the recovery from the rail are, and the dac_settle bench holds the settle row. The amplifier's headroom margins are reported but held only through the operating point above (aload, and the common source at the bus levels of codes -1 and +1), not as margins over a bench's saturation voltage.

These stand as `haultrim:reported-figures` in `signoff/pending` until n0 and the nominal DNL are held or dropped.

The bench figures of the hand sizings, then the committed records, against `haultrim size dac --kit KIT --predict sizing/KIT/ht_dac.toml` (20000 draws, seed 8101), from the sign-off runs of the tree of the change that took the bias from Iref; Sizes below gives those of the sized records:

| Kit | Corner | Amplifier offset sigma, model (mV) | dbus - obus at -1, sigma of 40 samples (mV) | DNL, median worst of 40, model (LSB) | DNL, worst of 40, bench (LSB) |
|---|---|---|---|---|---|
| sky130 | tt | 1.64 | 1.25 | 0.086 | 0.098 |
| sky130 | ss | 1.64 | 1.27 | 0.072 | 0.081 |
| sky130 | ff | 1.69 | 1.29 | 0.103 | 0.127 |
| sg13g2 | tt | 1.08 | 0.95 | 0.050 | 0.085 |
| sg13g2 | ss | 1.10 | 0.95 | 0.044 | 0.062 |
| sg13g2 | ff | 1.07 | 0.94 | 0.060 | 0.110 |

The SKY130 bench is the extracted cell and the SG13G2 bench the schematic. The earlier amplifier's offset was 6.8 to 7.9 mV in the model and its bus difference 7.1 to 8.6 mV on the bench. The model's 95th percentile of the worst of 120 for the hand sizings is 0.140 LSB on SKY130 and 0.074 LSB on SG13G2. Of the sizer's limits the hand sizings missed the sign switch drop at full scale, 32 to 47 mV on SKY130 and 23 mV on SG13G2 at ss against 20 mV, because their switches are a single transmission gate. The earlier SKY130 hand sizing's DNL at ss above, 0.183 LSB, was of the earlier amplifier; the hand sizing with the present amplifier gave 0.081 LSB there, and the sized record gives 0.207 LSB.

## Sizes

The committed records `sizing/sky130/ht_dac.toml` and `sizing/sg13g2/ht_dac.toml` are the output of `python3 -m haultrim.cli size dac --kit KIT` (20000 draws, seed 8101), and `tests/test_size_dac.py` writes them again and compares them with the committed files. The bus amplifier is the sizer's; the reference and replica chain's other devices and the code buffers are the default table's. The hand sizings that the records replaced are kept as `tests/cases/sky130_hand_dac.toml` and `tests/cases/sg13g2_hand_dac.toml`, where the measured cases taken on them are read.

| Kit | Device | Hand sizing | Sized record |
|---|---|---|---|
| sky130 | ladder unit | 2 fingers of 16/1 | 4 fingers of 9/1 |
| sky130 | mirror_in, mirror_out | 2 units of 4/10 | 2 units of 8/8 |
| sky130 | cg_out | 4 fingers of 10/0.15 | 4 fingers of 8/0.15 |
| sky130 | cg_dump | 8 fingers of 10/0.15 | 16 fingers of 10/0.15 |
| sky130 | sign_p, sign_n | 4/0.15, 2/0.15 | 3 fingers of each |
| sky130 | amp_in, amp_load | 8/4, 2 fingers of 8/2 (default table) | 4 fingers of 2/0.5, 2 fingers of 1/1 |
| sky130 | amp_out, amp_comp | 4 fingers of 8/2, 10 by 10 (default table) | 4 fingers of 2/1, 15 by 10 |
| sky130 | gate area (um2) | 2241 | 2285 |
| sky130 | 95th percentile of the worst DNL of 120 samples (LSB) | 0.140 | 0.138 |
| sg13g2 | ladder unit | 4/0.8 | 2/0.5 |
| sg13g2 | mirror_in, mirror_out | 2 units of 4/10 | 2 units of 6/10 |
| sg13g2 | cg_out | 4 fingers of 10/0.13 | 8 fingers of 8/0.18 |
| sg13g2 | cg_dump | 8 fingers of 10/0.13 | 16 fingers of 8/0.13 |
| sg13g2 | sign_p, sign_n | 4/0.13, 2/0.13 | 2 fingers of each |
| sg13g2 | amp_in, amp_load | 8/4, 2 fingers of 8/2 (default table) | 4 fingers of 1/0.5, 2 fingers of 1/0.5 |
| sg13g2 | amp_out, amp_comp | 8 units of 4/2, 10 by 10 | 4 fingers of 2/0.5, 13 by 13 |
| sg13g2 | gate area (um2) | 3601 | 3528 |
| sg13g2 | 95th percentile of the worst DNL of 120 samples (LSB) | 0.074 | 0.163 |

The replicas follow the bus devices, and the margin follower stays at the default's 8 fingers of 4/1 um on both kits. The sizer takes the least ladder unit whose 95th percentile lies within 0.25 LSB at the kit's limits on the unit; on SKY130 the least length and W/L bind, so the unit's DNL bound is 0.138 LSB, and on SG13G2 the sized amplifier's offset moves the bound from 0.107 to 0.163 LSB with the same unit. The SKY130 ladder's copy of Iref, ref_feed, is the default table's, whose fingers of 7.80 um against the PMOS diode's 8 feed the ladder 0.96 of Iref (doc/dac.md, The ladder's division); the model feeds the ladder Iref, so its step and full scale lie 4 percent over the SKY130 bench's. Each record was confirmed by the sign-off run of its kit, whose dac bench draws 40 samples at each of tt, ss and ff, the model's worst corner (ff) among them (doc/dac.md, Results).

Predicted against measured, `haultrim size dac --kit KIT` against `signoff run signoff/trim_KIT.toml`, the extracted SKY130 cell on the tree of the change that set the ladder unit and the feed, and the SG13G2 schematic on the tree of the change that sized the bus amplifier:

| Kit | Corner | Amplifier offset sigma, model (mV) | dbus - obus at -1, sigma of 40 samples (mV) | DNL, median worst of 40, model (LSB) | DNL, worst of 40, bench (LSB) | DNL without mismatch, model / bench (LSB) |
|---|---|---|---|---|---|---|
| sky130 | tt | 4.37 | 4.00 | 0.084 | 0.079 | 0.006 / 0.037 |
| sky130 | ss | 4.48 | 4.03 | 0.070 | 0.092 | 0.005 / 0.048 |
| sky130 | ff | 4.42 | 4.09 | 0.101 | 0.150 | 0.009 / 0.033 |
| sg13g2 | tt | 4.21 | 5.16 | 0.089 | 0.118 | 0.033 / 0.087 |
| sg13g2 | ss | 4.26 | 5.17 | 0.077 | 0.095 | 0.028 / 0.064 |
| sg13g2 | ff | 4.16 | 5.12 | 0.125 | 0.139 | 0.040 / 0.107 |

Each offset lies within 0.81 to 1.11 of the bench's bus difference sigma, and each median worst of 40 within 0.67 to 1.06 of the bench's worst of 40, inside the factor of two that `tests/test_size_dac.py` holds (the `mismatch` cases with `"record": "sized"`, taken again on these runs). With the default table's amplifier the offset was 1.6 to 1.7 mV and 1.1 mV, against 1.68 to 1.74 and 0.94 to 0.95 mV on the bench, and the SKY130 worst of 40 was 0.200 to 0.227 LSB. The nominal DNL lies 3.7 to 9.6 times below the bench on SKY130 and 2.3 to 2.7 times on SG13G2 (`haultrim:reported-figures`): the BSIM4 ladder's own division error, which the model does not hold (doc/dac.md, The ladder's division).

- **Buses.** The SKY130 output bus at -1 stands at 0.941, 0.837 and 1.024 V at tt, ss and ff, against 0.963, 0.858 and 1.041 V with the hand sizing, and the model's bus lies within 50 mV of it (the `buses` cases). bus_match is 0.57, 0.89 and 0.40 mV, against 0.30, 0.46 and 0.21 mV with the default table's amplifier and 0.36, 2.13 and 0.22 mV with the hand sizing.
- **The amplifier at -0.** damp at -0 is 0.19 to 0.25 V on SKY130 and 0.14 to 0.24 V on SG13G2 in the model, so the amplifier stays off its rail before the step to -1, and settle is 0.0052, 0.0107 and 0.0022 LSB at tt, ss and ff on the extracted SKY130 cell (0.027, 0.032 and 0.029 LSB with the default table's amplifier).
- **Slow and cold.** At the SKY130 crossing, `signoff sim signoff/cross_sky130.toml dac --corner ss_cold --samples 0` on the extracted cell gives a step of 2.260 uA, full scale of 15.82 uA and 110.3 mV between the buses with the sized amplifier and the feed at 0.96 of Iref, against 2.276 uA, 15.93 uA and 117.9 mV with the default table's and 2.300 uA, 16.05 and 16.15 uA and 149.8 mV with the hand sizing (`haultrim:slow-cold-starvation`). The sizer has no tables at the crossings, so it holds the amplifier's headroom at the locked corners only.
- **SG13G2 mirror.** The sized mirror, two units of 6/10 um, lifts the +0 to +1 step to 1.093, 1.050 and 1.134 steps at tt, ss and ff with the sized amplifier, and the edge case at -0.05 steps ends at 1.041, 1.014 and 1.081 LSB (1.037, 1.007 and 1.079 LSB with the default table's amplifier), against 1.011, 0.982 and 1.050 LSB with the hand sizing's 4/10 um, because the model puts the mirror's gain at 2.5 uA too low on SG13G2 (Checks against ngspice). The positive full scale reaches 18.21 uA at ff against the row's 18.375 uA.

## Caveats

- The unit deck, the ladder deck and the operating-point deck of the bias chain were scratch copies and are not in the repository. `tests/cases/README.md` gives how the held figures were made.
- The sign switch drop is measured on the hand sizing's switches, and the sizer keeps it.
- The replicas' bulk is vddf, which the amplifier's current puts 0.05 to 0.10 V under vdd; the model puts every PMOS bulk at vdd.
- The matching coefficients are from tt, and are used at every corner.
- The ladder's own division error on SKY130 (BSIM4, doc/dac.md) and the mirror's gain at low current on SG13G2 are not held by the model, so the nominal DNL lies 2 to 10 times below the bench's without mismatch (0.033 to 0.107 LSB on the present cells).
- The amplifier's model leaves out junction capacitances, the narrow-width shift of the threshold (the SKY130 load of 1 um fingers sits 92 mV higher on the bench than in the model), the time that obus takes to rise before the amplifier leaves its rail, and the slow and cold crossing, which has no table. Its phase margin lay 10 to 20 degrees under the ac runs of the sized amplifiers and its recovery 1.4 to 1.6 times under the bench.
