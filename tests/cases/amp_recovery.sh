#!/bin/bash
# Recovery of ht_dac's bus amplifier from its rail, for the amplifier cases of dac_measured.json.
# Usage, from the repository root after make:
#   signoff sim signoff/trim_KIT.toml dac_settle --schematic --corner CORNER --samples 0
#   bash tests/cases/amp_recovery.sh build/signoff/trim_KIT.sim.dac_settle/spec/dac_settle/CORNER OUT
# It copies the run's deck into OUT and adds, before the figures, damp and afirst at 1.95 us (+0, the rail), their
# settled values at 2.979 us (+1), and the time from the step at 2.001 us until damp first reaches 90 percent of
# its settled value.
set -euo pipefail
run=$1
out=$2
mkdir -p "$out"
cp "$run/../../../spice/.spiceinit" "$run/cells.spice" "$out/"
grep -q '^let lsb = abs(' "$run/run.sp" || { echo "amp_recovery.sh: no 'let lsb' line in $run/run.sp" >&2; exit 2; }
awk '/^let lsb = abs\(/ && !done {
  print "meas tran damp_rail find v(xdut.damp) at=1.95u"
  print "meas tran afirst_rail find v(xdut.afirst) at=1.95u"
  print "meas tran damp_final find v(xdut.damp) at=2.979u"
  print "meas tran afirst_final find v(xdut.afirst) at=2.979u"
  print "let level = 0.9*damp_final"
  print "meas tran t90 when v(xdut.damp)=$&level rise=1 from=2.001u"
  print "let recovery_ns = (t90 - 2.001e-6)*1e9"
  print "echo \"recovery_ns = $&recovery_ns\""
  done = 1 }
{ print }' "$run/run.sp" > "$out/run.sp"
(cd "$out" && ngspice -b run.sp > run.log 2>&1)
grep -h 'damp_rail\|afirst_rail\|damp_final \|afirst_final\|recovery_ns\|settle_lsb' "$out/run.log"
