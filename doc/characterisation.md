# Device characterisation

The sizing reads every transistor quantity from gm/ID tables made by batch ngspice on the kits' own models. One table is made for each device of a kit and each corner of the locked specification (process, VDD and temperature as locked). A table is a sweep of VGS from 0 to VDD at VDS = VDD/2 and VSB = 0, over a grid of lengths at a fixed width of 5 um.

| Kit | Devices | Lengths (um) | VGS step |
|---|---|---|---|
| sky130 | nfet_01v8, pfet_01v8 | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 | 10 mV |
| sg13g2 | sg13_lv_nmos, sg13_lv_pmos | 0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 | 10 mV |

All lengths of one device and corner are placed side by side in one deck, each with its own drain source and a shared gate source, so the models load once per device and corner. A kit takes six runs, and at most three run at the same time (two by default, `HAULTRIM_JOBS=3` for three).

```
make tables                               # build/tables/KIT/DEVICE_CORNER.npz for both kits
python3 -m haultrim.characterise --plots  # doc/plots from the tt tables
```

`make tables` makes 12 runs, and its time is given in `doc/budget.md`. Almost all of it is sky130, where the model library takes several seconds to load in every run.

## Quantities

Every quantity is read from the device's operating point in the DC sweep. ID is the current of the drain source. PMOS quantities are stored as magnitudes against VSG, so NMOS and PMOS tables read the same way.

| Key | Quantity | Unit |
|---|---|---|
| `id_w` | ID/W | A/um |
| `gm_id` | gm/ID | S/A |
| `gm_gds` | gm/gds | 1 |
| `cgg_w` | Cgg/W, intrinsic plus overlap | F/um |
| `cgd_w` | Cgd/W, intrinsic plus overlap | F/um |
| `vt` | VT as reported by the model | V |
| `ft` | gm/(2 pi Cgg) | Hz |

Neither BSIM4 nor PSP includes the overlap in its reported cgg and cgd, so the overlap terms (cgdo, cgso and cgbo, or cgdol and cgsol) are added. BSIM4 reports cgd as dQg/dVd, which is negative, while PSP reports its magnitude. Both sums were compared with the gate current of a 1 MHz AC analysis at VGS = VDS = VDD/2 (W = 5 um, L = 0.5 um, tt), and they agree to better than 1 percent (Cgg 16.5 fF for the SKY130 nfet and 23.4 fF for the SG13G2 NMOS).

## Table format

A table is a NumPy `.npz` archive. Each quantity is an array of shape (lengths, VGS points). The archive also holds `kit`, `device`, `polarity`, `corner`, `process`, `vdd`, `temp` (C), `w` (um), `vds`, `vsb`, `lengths` (um) and `vgs` (V).

The format, its check and `TableError` are kept in `haultrim.tableformat`, which the characterisation and the lookup both import. A table is checked before it is written, and the same check runs when `haultrim.lookup.Table.load` reads one. It is rejected, and no file is left behind, if any of these holds:

- a quantity is missing, has a NaN or has the wrong shape
- ID/W, gm/ID, gm/gds, Cgg/W or fT is zero or negative
- gm/ID lies above 1/UT at the corner's temperature
- Cgd/W lies above Cgg/W or below -0.05 Cgg/W
- VT lies outside 0 to VDD
- ID does not rise with VGS wherever VGS is more than 50 mV above VT

The lower limit on Cgd is not zero because the total Cgd of the shortest SKY130 pfet in saturation at ff dips to about -2e-19 F/um in BSIM4.

## Lookup

`haultrim.lookup` reads the tables in the manner of the gm/ID starter kit:

```
from haultrim.lookup import Table
pfet = Table.load("build/tables/sky130/pfet_01v8_tt.npz")
pfet.at_vgs("gm_id", 0.5, 0.9)      # gm/ID at L = 0.5 um, VSG = 0.9 V
pfet.at_gm_id("id_w", 0.5, 12.0)    # ID/W at L = 0.5 um, gm/ID = 12 S/A
```

Along VGS the curves are interpolated by PCHIP (scipy's `PchipInterpolator`, built once for each quantity and grid length and then kept), and between two grid lengths linearly. A lookup at a gm/ID uses the strong-inversion side of the curve, from the gm/ID peak towards VDD. A length, VGS or gm/ID outside the table raises `TableError`, and so does a gm/ID that the curve passes more than once on that side (see below).

## SKY130 pfet

The figures below come from the tt runs of `make tables` (sky130 run 1 and 4 of 6, sg13g2 run 1 and 4 of 6), drawn by `python3 -m haultrim.characterise --plots`.

![sky130 nfet_01v8 at tt](plots/sky130_nfet_01v8_tt.png)
![sky130 pfet_01v8 at tt](plots/sky130_pfet_01v8_tt.png)
![sg13g2 sg13_lv_nmos at tt](plots/sg13g2_sg13_lv_nmos_tt.png)
![sg13g2 sg13_lv_pmos at tt](plots/sg13g2_sg13_lv_pmos_tt.png)

The nfet and both SG13G2 devices give the usual single-peaked gm/ID that falls steadily towards strong inversion. The SKY130 pfet does not. Its gm/ID peaks at VSG = 0.51 V (29.0 S/A at L = 0.5 um, tt), about 0.47 V below the VT that BSIM4 reports for the same device (0.98 V). Near that VT, a second turn-on appears as a shoulder in gm/ID, and at some lengths gm/ID rises again with VSG before it falls.

| Corner | L (um) | Peak gm/ID (S/A) at VSG (V) | VT (V) | gm/ID rises again between (S/A) |
|---|---|---|---|---|
| tt | 0.15 | 24.6 at 0 | 0.71 | 14.2 and 15.3 (VSG 0.41 to 0.63 V) |
| tt | 0.5 | 29.0 at 0.51 | 0.98 | none, plateau of 18.1 to 15.7 from VSG 0.8 to 1.0 V |
| tt | 2 | 28.8 at 0.59 | 1.04 | 17.5 and 17.6 (VSG 0.91 to 0.96 V) |
| ff | 0.5 | 35.3 at 0.65 | 1.08 | 20.8 and 21.6 (VSG 0.92 to 1.03 V) |
| ff | 2 | 32.9 at 0.72 | 1.13 | 21.2 and 22.3 (VSG 0.96 to 1.08 V) |
| ss | 0.5 | 22.4 at 0.30 | 0.84 | none |

On the ID/W against gm/ID plot the shoulder shows as a steep step. At L = 0.5 um and tt, ID/W rises by a factor of 35 (from 1.6e-8 to 5.4e-7 A/um) while gm/ID only falls from 18 to 15 S/A. In that band a small error in gm/ID moves the predicted current by a large factor, and where gm/ID is not monotonic the current is not even defined by gm/ID alone.

For sizing we therefore:

- bias SKY130 pfets at gm/ID of 14 S/A or less at tt (VSG above about 1.05 V at L = 0.5 um), and check the ff table too, where the band moves up to 17.5 to 22.3 S/A
- never take the SKY130 pfet VT from the tables as the edge of inversion, because the current is already in weak inversion 0.4 V below it
- read pfet quantities with `at_gm_id`, which raises inside a band where gm/ID rises again, rather than through a VSG found by hand

The hand check below holds the tt tables at two points of each device, the SKY130 pfet included.

## Hand check of the tables

We hold the tt table of each device against a hand calculation at two points, at L = 1 um and the tables' own W = 5 um, VDS = VDD/2 and VSB = 0. The hand side takes its parameters from a direct `.op` of the same device, never from a table. One deck per kit holds every device of the kit, so the SKY130 models load once. It first sets VGS = VDD/2 and reads the printed vth as VT, then moves each gate to VT - 150 mV, VT - 50 mV, VT + 300 mV and VT + 400 mV. For PMOS every voltage is VSG, as in the tables.

- Strong point, VGS = VT + 0.4 V. The square law with mobility degradation ignored gives gm/ID = 2/(VGS - VT) = 5 S/A. mu Cox is taken from the `.op` current at VT + 0.3 V, and the hand ID/W at the strong point is mu Cox (VGS - VT)^2 / (2 L), so the square law carries the current from one overdrive to the other.
- Weak point, VGS = VT - 0.1 V. n follows from the change of ln(ID) between VT - 150 mV and VT - 50 mV, the hand gm/ID is 1/(n UT), and the hand ID/W is the exponential through those two currents, taken at the midpoint.

L = 1 um is a grid length of every table, so no length is interpolated. It is long enough for the square law to hold gm/ID at the strong point within 10 percent on all four devices (table below), where a scratch run of the same deck at L = 0.5 um, not kept, gave 0.88 of 2/(VGS - VT) for the SKY130 nfet. At 1 um the SKY130 pfet's gm/ID has a plateau near VT but does not rise again there, which it does at 2 um.

A point passes when the ratio of table over hand lies inside the band of each quantity:

| Point | Quantity | Band | Reason |
|---|---|---|---|
| strong | gm/ID | 0.85 to 1.03 | With mobility degradation and velocity saturation lumped into theta, the square law overestimates gm/ID by (1 + theta Vov)/(1 + theta Vov/2). Theta up to 1 /V at Vov = 0.4 V gives a ratio down to 0.857. The 3 percent above 1 is left for the spline and for VT being read at VGS = VDD/2. |
| strong | ID/W | 0.90 to 1.03 | With theta, ID grows by (1 + 0.3 theta)/(1 + 0.4 theta) less than the square of the overdrive from 0.3 to 0.4 V, which is 0.93 for theta of 1 /V. A VT error of 10 mV moves the ratio by 1.7 percent, and 3 percent either way is left for it and for the spline. |
| weak | gm/ID | 0.95 to 1.05 | The secant of ln(ID) over 100 mV centred on the point gives the local slope within a few percent while gm/ID changes by a few S/A across the span. |
| weak | ID/W | 0.98 to 1.10 | ln(ID) bends down towards moderate inversion, so the exponential through the two points lies below the current at the midpoint by about 12.5 mV times the fall of gm/ID across the span. That stays under 10 percent while gm/ID falls by less than 8 S/A. |

The figures below are the output of `python3 -m haultrim.cli handcheck` at commit 216d917, on the tables that `make tables` wrote at the same commit.

| Kit | Device | Point | VGS (V) | gm/ID table (S/A) | gm/ID hand (S/A) | Ratio | ID/W table (A/um) | ID/W hand (A/um) | Ratio | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130 | nfet_01v8 | strong | 0.990 | 4.60 | 5.00 | 0.920 | 1.951e-05 | 2.044e-05 | 0.954 | pass |
| sky130 | nfet_01v8 | weak | 0.490 | 23.87 | 23.85 | 1.001 | 3.099e-08 | 3.002e-08 | 1.032 | pass |
| sky130 | pfet_01v8 | strong | 1.422 | 4.53 | 5.00 | 0.906 | 6.130e-06 | 6.514e-06 | 0.941 | pass |
| sky130 | pfet_01v8 | weak | 0.922 | 17.38 | 17.40 | 0.999 | 2.933e-08 | 2.910e-08 | 1.008 | pass |
| sg13g2 | sg13_lv_nmos | strong | 0.637 | 4.87 | 5.00 | 0.975 | 2.691e-05 | 2.741e-05 | 0.982 | pass |
| sg13g2 | sg13_lv_nmos | weak | 0.137 | 30.86 | 30.53 | 1.011 | 2.632e-08 | 2.538e-08 | 1.037 | pass |
| sg13g2 | sg13_lv_pmos | strong | 0.754 | 4.75 | 5.00 | 0.951 | 6.543e-06 | 6.742e-06 | 0.970 | pass |
| sg13g2 | sg13_lv_pmos | weak | 0.254 | 31.15 | 30.88 | 1.009 | 5.416e-09 | 5.270e-09 | 1.028 | pass |

| Kit | Device | VT (V) | n | mu Cox (uA/V2) |
|---|---|---|---|---|
| sky130 | nfet_01v8 | 0.590 | 1.621 | 255.5 |
| sky130 | pfet_01v8 | 1.022 | 2.222 | 81.4 |
| sg13g2 | sg13_lv_nmos | 0.237 | 1.266 | 342.6 |
| sg13g2 | sg13_lv_pmos | 0.354 | 1.252 | 84.3 |

Every device passes at both points. The strong-point gm/ID ratios of 0.906 to 0.975 correspond to theta of 0.13 to 0.58 /V in the formula above, and that theta puts the ID/W ratio at 0.95 to 0.99, against 0.941 to 0.982 from the tables. Until commit a38410e mu Cox came from the strong point's own current, so that ID/W ratio was 1.000 by construction and held the table against a second simulation only.

The SKY130 pfet passes too, but its weak point is not weak inversion in the usual sense. There its n is 2.22, against 1.62 for the nfet and 1.25 to 1.27 for the SG13G2 devices, so gm/ID is only 17.4 S/A in both the table and the hand figure. The point lies on the plateau of the shoulder described above, and the pfet's gm/ID peak at 1 um (28.5 S/A at VSG = 0.57 V, the largest value of that row of `build/tables/sky130/pfet_01v8_tt.npz`) lies 0.45 V below VT. Because the table and the `.op` share the model, the check shows that the pfet table reads the model correctly against VSG, and it says nothing about whether the shoulder is physical. The rules for biasing the SKY130 pfet above still apply.

The check, like the table, rests on the kit's models, so it finds faults in how a table was made or read rather than in the models. It catches these, which `tests/test_handcheck.py` plants in copies of the real tables:

- ID/W or gm/ID off by a factor of 2 fails at both points (a doubled gm/ID is already refused when the table is loaded, because it lies above 1/UT)
- the whole VGS axis shifted by 100 mV either way fails at both points
- gm/ID alone shifted by 100 mV either way fails at the strong point, while at the weak point of the SG13G2 devices the gm/ID of 100 mV deeper in weak inversion differs too little to leave its band
- a PMOS table filed against the gate's node voltage (VDD - VSG) instead of VSG fails at both points

At the strong point the ID/W ratio checks the table's scale and VGS axis against the `.op`, not the square law, because mu Cox comes from the same current.

## Tests

The SKY130 and SG13G2 comparisons against a direct `.op` of one device hold ID and gm within 2 percent. The table-check and lookup tests use the small table in `tests/cases`, whose README gives the command that made it. The hand-check tests run the deck of both kits once and took 9.3 s on one core (`taskset -c 2 python3 -m pytest -q tests/test_handcheck.py`).
