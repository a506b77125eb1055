ht_comparator trip point without mismatch, for the wire-resistance extraction

.include comparator.inc

* INPUTS
vcm cm vss {vdd/2}
vdiff dp vss 0
einp inp cm dp vss 0.5
einn inn cm dp vss -0.5

.control
.include setup.inc
.include trip.inc
if failed > 0
  echo "Error: the search ended on an undecided probe without a bracket"
else
  let offset_mv = trip*1e3
  echo "offset_mv = $&offset_mv"
end
echo "transients = $&transients"
echo "long_probes = $&long_probes"
echo "window_edges = $&edges"
.endc
.end
