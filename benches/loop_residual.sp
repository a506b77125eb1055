ht_trim divider transfer and comparator trip point of one sample, for the loop's residual over every target

.include comparator.inc

* COMPARATOR INPUTS
* As in the loop: inn is the transimpedance stage's output and inp the target,
* each an ideal voltage behind 10 kOhm with 1 pF to vss.
vcm cm vss {vdd/2}
vdiff dp vss 0
einp inp_source cm dp vss 0.5
einn inn_source cm dp vss -0.5
rinp inp_source inp 10k
rinn inn_source inn 10k
cinp inp vss 1p
cinn inn vss 1p

* DIVIDER
* Iref is sourced into the ladder from the reference, iout is held at the
* transimpedance stage's virtual ground, and the code pins come from logic.
iin vdd iref dc 20u
vhold iout vss {vdd/2}
vb3 b3 vss 0
vb2 b2 vss 0
vb1 b1 vss 0
vb0 b0 vss 0
xdac vdd vss b3 b2 b1 b0 iref iout ht_dac

.control
* The divider's 16 currents at the supply's nominal level, with the ripple
* source at its rest of 0 V. They come first, because the search settings
* save only the comparator's vectors.
let vnom = @vsup[dc]
.include dac_codes.inc
if vecmax(abs(sunk)) gt 0.5
  echo "Error: an operating point failed, so the run prints no transfer"
else
.include dac_transfer.inc
end

* The comparator's trip point behind the loop's sources, with the divider at
* -0, where the search starts.
.include setup.inc
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
.include trip.inc
if failed > 0
  echo "Error: the search ended on an undecided probe without a bracket"
else
  let sourced_offset_mv = trip*1e3
  echo "sourced_offset_mv = $&sourced_offset_mv"
end
echo "transients = $&transients"
echo "long_probes = $&long_probes"
echo "window_edges = $&edges"
.endc
.end
