ht_comparator trip point behind the loop's source impedance

.include comparator.inc

* INPUTS
* In the loop inn is the transimpedance stage's output and inp the target.
* Each is modelled as an ideal voltage behind 10 kOhm with 1 pF to vss.
vcm cm vss {vdd/2}
vdiff dp vss 0
einp inp_source cm dp vss 0.5
einn inn_source cm dp vss -0.5
rinp inp_source inp 10k
rinn inn_source inn 10k
cinp inp vss 1p
cinn inn vss 1p

.control
.include setup.inc

* Case 0 has ideal sources, case 1 both inputs behind the source impedance and
* case 2 only inn. A source is made ideal by taking its resistor to 1 mOhm.
let trips = vector(3)
let case = 0
while case < 3
  let rp = 10k
  let rn = 10k
  if case = 0
    let rp = 1m
    let rn = 1m
  end
  if case = 2
    let rp = 1m
  end
  alter rinp = $&rp
  alter rinn = $&rn
  .include trip.inc
  let trips[case] = trip
  let case = case + 1
end

* FIGURES
if failed > 0
  echo "Error: $&failed searches ended on an undecided probe without a bracket"
else
  let ideal_offset_mv = trips[0]*1e3
  let sourced_offset_mv = trips[1]*1e3
  let kickback_mv = (trips[1] - trips[0])*1e3
  let kickback_one_sided_mv = (trips[2] - trips[0])*1e3
  echo "ideal_offset_mv = $&ideal_offset_mv"
  echo "sourced_offset_mv = $&sourced_offset_mv"
  echo "kickback_mv = $&kickback_mv"
  echo "kickback_one_sided_mv = $&kickback_one_sided_mv"
end
echo "transients = $&transients"
echo "long_probes = $&long_probes"
echo "window_edges = $&edges"
.endc
.end
