# Comparator sizing

`haultrim size comparator` sizes ht_comparator from equations on the gm/ID tables (`build/tables`) and the pair matching coefficients (`build/matching`). The topology is the one in `haultrim/netlist.py`. The sizer chooses the input pair and the preamplifier tail, and the other devices take a default table in `haultrim/size/comparator.py`, whose lengths are given in multiples of the kit's minimum length. Every figure is predicted at the corners of the kit's locked specification, with the input common mode at the corner's VDD/2.

```
python3 -m haultrim.cli size comparator --kit sg13g2                      # build/size/sg13g2/ht_comparator.toml, .json, .md
python3 -m haultrim.cli size comparator --kit sky130 --predict sizing/sky130/ht_comparator.toml --parasitics schematic
python3 -m haultrim.cli size compare REPORT.json RUN/spec/values.csv      # exit 1 outside a factor of two
```

## Model

The preamplifier tail has clk (VDD) on its gate and its drain near 0.2 V, so it works in triode. We take its current from the table's saturation current at VGS = VDD, scaled by the square-law triode factor f(x) = 2x - x², x = VDS/(VDD - VT), relative to the table's own VDS of VDD/2. The input devices have their sources at the tail node and their bulk at vss. Their threshold rises by (n - 1) times the tail voltage, with n = 1/(UT (gm/ID)max) from the table. The tail node is solved so that the tail and the pair carry the same current. For the hand sizing at tt this gives 64 uA and gm/ID of 18.1, against 80 uA and 17.7 from ngspice.

The preamplifier integrates until fn and fp fall to the reset pair's threshold, so its gain is A = (gm/ID)pair (VDD - VT,mrl).

The input-referred offset sigma is the root sum of squares of these terms, each for one sigma of a pair's mismatch (A_VT and A_beta are for the difference of a pair):

| Term | Input-referred sigma |
|---|---|
| input pair | sqrt(A_VT² + (A_beta/(gm/ID))²) / sqrt(WL) |
| preamplifier loads (mrp) | σVT,mrp · I_hold · t_edge / (C_fn VDD) / A |
| reset pair (mrl) | sqrt(σVT² + (σβ/(gm/ID)rel)²) / A |
| latch PMOS | sqrt(((gm/ID)lp σVT)² + σβ²) · (V_rel - VT,mrl) / A |
| latch NMOS | σVT / G_rel / A, G_rel = I_lp C_fn / (I_side C_out) |

- mrp is off while the preamplifier integrates. Its mismatch only moves the moment at which it stops holding fn against the pair during the clock edge (t_edge = 100 ps in the bench), while the pair draws I_hold.
- The latch PMOS conducts I_lp with its gate near vss, in series with the latch tail in triode. The release level V_rel is where mrl carries I_lp. From there until fn reaches the reset pair's threshold, a PMOS current mismatch charges outp and outn apart, while mrl turns the difference of fn and fp into charge on them. So the PMOS term is referred to fn through the fall V_rel - VT,mrl.
- The latch NMOS turns on only when the outputs reach its threshold. Its term is referred through the release's transfer G_rel and is an upper bound (see the checks below).

The decision delay at 10 mV overdrive is the sum of:

- the settling of the tail node, which floats up to about VCM/n during reset. The tail removes the source's 60 percent of the pair's channel charge (Ward and Dutton partition in saturation) and the overlap charge, at the tail's average current over that swing.
- the integration C_fn (VDD - VT,mrl) / I_side, plus the drain's 40 percent of the channel charge, which first pushes fn and fp above VDD (0.34 V at tt on the SKY130 schematic).
- the release C_out VT,mln / I_lp, while the outputs rise to the latch NMOS threshold.
- the regeneration τ ln((VDD/2) / (G_rel A · 10 mV)), τ = C_out / gm of the latch NMOS. The latch PMOS sits near VSG = 1 V then, inside the SKY130 pfet's irregular band at some corners, so its transconductance is left out on both kits and τ is an upper bound.
- the SR latch and buffer, each stage moving its node by VDD/2 at its driver's saturation current, the two series PMOS at half of one.

Capacitances come from the tables' Cgg/W and Cgd/W, mrl's gate averaged over the fall of fn. With `--parasitics layout` (the default) each of fn and fp gets 21 fF of wiring and each of outp and outn 34 fF, the figures of the extracted SKY130 layout of the hand sizing. SG13G2 has no layout yet and takes the same. `--parasitics schematic` adds none and is the one to hold against a schematic simulation.

The supply rejection is 20 log10(0.05 VDD / dVos), with dVos the root sum of squares of each term's shift for one sigma of its mismatch. The tables end at the corner's VDD, so the shift is taken at VDD 5 percent low and assumed to mirror at 5 percent high. The report gives it for one sigma and for the median worst of 40 samples (2.38 sigma), which is what the psrr row reads.

PMOS currents and transconductances are read only on the strong-inversion side of the gm/ID peak and outside the bands where gm/ID rises again, and a read elsewhere raises. Capacitances and a current at a given VSG inside a solve are read without that check.

## Search

The sizer tries input pairs of L from the shortest length of the matching fit (0.5 um) to 2 um, fingers of 1 to 8 um, and 1 to 8 fingers in 2 to 4 units a side, with the pair's fingers a multiple of 8 in all. Tails are a single finger of 0.5 to 4 um, L up to 1 um. The candidates are taken in order of the cell's gate area. One whose pair threshold mismatch alone exceeds the sigma budget is skipped, the others are evaluated at ss first. The first area that meets the budget at every corner is kept, and among equal areas the least tail current at tt. The budget is 2 mV of offset sigma and 5 ns of delay at the worst corner, with the layout wiring. When no candidate meets it, the command exits with 1 and names the binding constraint.

The pair is kept within the lengths of the matching fit because shorter SKY130 nfets match worse than A_VT says (doc/matching.md).

## Sizes

| Kit | Input pair, a side | Preamplifier tail | Gate area (um2) |
|---|---|---|---|
| sky130, hand | 2 units of 4 fingers of 4/0.7 | 1/0.5 | 53.0 |
| sky130, sized | 4 units of 4 fingers of 1/0.75 | 0.5/0.15 | 31.8 |
| sg13g2, sized | 4 units of 4 fingers of 1/0.5 | 0.5/0.5 | 22.9 |

The SG13G2 record in `sizing/sg13g2/` is the sizer's. The SKY130 record stays the hand sizing. The sized SKY130 pair has half the hand pair's area and meets the budget on paper, but on the extracted hand sizing the offset sigma grew by a factor of 1.6 to 1.9 and the psrr lost 12 to 16 dB against its schematic, which the layout wiring of the model does not capture. The sized SKY130 pair would not keep its margin after extraction until that difference is understood.

## Checks against ngspice

Offset bench on the schematic, `signoff sim ... offset --schematic --corner tt,ss,ff -j 3`, 40 mismatch samples a corner, against `--parasitics schematic` predictions. The delay is the worst of the 40 samples.

| Sizing | Corner | Sigma predicted (mV) | Sigma simulated (mV) | Delay predicted (ns) | Delay simulated (ns) |
|---|---|---|---|---|---|
| sky130 hand | tt | 1.39 | 1.24 | 1.05 | 1.17 |
| sky130 hand | ss | 1.52 | 1.41 | 1.52 | 1.87 |
| sky130 hand | ff | 1.34 | 1.18 | 0.77 | 0.79 |
| sky130 sized | tt | 1.85 | 2.09 | 0.93 | 1.02 |
| sky130 sized | ss | 1.96 | 2.31 | 1.32 | 1.58 |
| sky130 sized | ff | 1.80 | 1.98 | 0.69 | 0.71 |
| sg13g2 sized | tt | 1.94 | 2.22 | 0.79 | 0.92 |
| sg13g2 sized | ss | 1.99 | 2.42 | 1.23 | 1.47 |
| sg13g2 sized | ff | 1.92 | 2.16 | 0.55 | 0.63 |

Every ratio lies between 0.82 and 1.13. With the layout wiring the model predicts 2.61, 3.91 and 1.87 ns for the extracted hand sizing, which measured 2.79, 4.24 and 1.96 ns. Its offset sigma on the extracted netlist (2.04, 2.62 and 1.86 mV) is 1.4 to 1.7 times the prediction of 1.34 to 1.53 mV.

We checked the referral of each latch device on the hand sizing's schematic with the trip-only deck (`benches/trip.sp`), a 10 mV source in series with the gate of one device and no mismatch:

| Device | tt (mV) | ss (mV) | ff (mV) | Model, tt (mV) |
|---|---|---|---|---|
| mrl1 | 0.543 | 0.702 | 0.458 | 0.47 |
| mlp1 | -0.714 | -1.044 | -0.568 | 0.54 |
| mln1 | below 0.02 | below 0.02 | -0.012 | 0.13 |
| mrp1 | below 0.02 | 0.037 | below 0.02 | 0.02 |

The first model referred the latch PMOS through the time the outputs take to rise, which gave a third of the measured shift. The fall of fn from the release level to the reset pair's threshold brought it to within 30 percent. The latch NMOS term stays an upper bound, small beside the pair.

The first delay model left out the tail node's settling and the channel charge that lifts fn and fp above VDD, and predicted 0.53 to 0.70 of the schematic's delay. Both were seen in a transient of the hand sizing at tt (the tail node falls from 0.74 V, fn rises to 2.14 V before it falls) and are now terms of the model.

The SG13G2 schematic run (5 min 22 s on three cores) met every row:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| offset_sigma (mV) | at most 3 | 2.22 | 2.42 | 2.16 |
| offset_systematic (mV) | within 1 | -0.018 | -0.006 | -0.018 |
| delay, worst sample (ns) | at most 20 | 0.92 | 1.47 | 0.63 |
| psrr, worst sample (dB) | at least 40 | 53.9 | 50.7 | 57.2 |
| ripple_error, worst sample (mV) | at most 2 | 0.13 | 0.23 | 0.11 |

## Caveats

- The predicted psrr of the worst of 40 samples lies within 6 dB of the schematic's on all three runs, higher on the sized ones and mostly lower on the hand sizing. It is not held to a factor.
- The wiring of the SG13G2 prediction is borrowed from the SKY130 layout.
- The matching coefficients are from tt, and are used at every corner.
