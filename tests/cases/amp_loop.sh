#!/bin/bash
# Loop gain of ht_dac's bus amplifier, for the amplifier and loop cases of dac_measured.json.
# Usage, from the repository root after make:
#   signoff sim signoff/trim_KIT.toml dac --schematic --corner CORNER --samples 0
#   bash tests/cases/amp_loop.sh build/signoff/trim_KIT.sim.dac/spec/dac/CORNER OUT
# It copies the run's deck into OUT, breaks the loop at cg_dump's gate with an ac source of 1 V in series
# (damp on the amplifier's side, dampx on the gate's), and runs an operating point and an ac analysis at codes
# -1, -7, +1 and +7. The loop gain is -v(damp)/v(dampx); it prints the crossover and the phase margin of each code.
set -euo pipefail
run=$1
out=$2
mkdir -p "$out"
cp "$run/../../../spice/.spiceinit" "$out/"
sed -E 's/^(xmcd vss) damp (dbus .*)$/\1 dampx \2\nvinj dampx damp dc 0 ac 1/' "$run/cells.spice" > "$out/cells.spice"
grep -q '^vinj dampx damp' "$out/cells.spice" || { echo "amp_loop.sh: no cg_dump instance xmcd in $run/cells.spice" >&2; exit 2; }
line=$(grep -n '^xdut' "$run/run.sp" | cut -d: -f1)
vdd=$(grep -m1 '^.param vdd=' "$run/run.sp" | cut -d= -f2)
for code in "0 0 0 $vdd m1" "0 $vdd $vdd $vdd m7" "$vdd 0 0 $vdd p1" "$vdd $vdd $vdd $vdd p7"; do
  set -- $code
  { sed -n "1,${line}p" "$run/run.sp"; cat <<DECK
.control
alter vb3 dc = $1
alter vb2 dc = $2
alter vb1 dc = $3
alter vb0 dc = $4
op
print v(xdut.damp) v(xdut.obus) v(xdut.dbus) v(xdut.afirst) v(xdut.aload) v(xdut.atail) v(xdut.vddf)
ac dec 40 1k 3G
let t = -v(xdut.damp)/v(xdut.dampx)
let mag = db(t)
let ph = 180/pi*cph(t)
meas ac fc when mag=0 fall=1
meas ac phc find ph when mag=0 fall=1
let pm = 180 + phc
print pm
.endc
.end
DECK
  } > "$out/ac_$5.sp"
  (cd "$out" && ngspice -b "ac_$5.sp" > "ac_$5.log" 2>&1)
  echo "$5 fc=$(grep -m1 '^fc' "$out/ac_$5.log" | awk '{print $3}') pm=$(grep -m1 '^pm' "$out/ac_$5.log" | awk '{print $3}')"
done
