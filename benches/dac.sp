ht_dac steps, full scale and bus terminals over the 16 signed codes

* SUPPLY
vgnd vss 0 0
vsup vdd vss {vdd}

* PINS
* Iref is sourced into the ladder from the reference, iout is held at the
* transimpedance stage's virtual ground, and the code pins come from logic.
iin vdd iref dc 20u
vhold iout vss {vdd/2}
vb3 b3 vss 0
vb2 b2 vss 0
vb1 b1 vss 0
vb0 b0 vss 0

* DIVIDER
xdac vdd vss b3 b2 b1 b0 iref iout ht_dac

.control
let vnom = @vsup[dc]

.include dac_codes.inc

* FIGURES
* Steps run from each signed value to the next. The -0/+0 pair (step 7) has
* an ideal step of 0 and carries only leakage of either sign, so it is judged
* by dnl alone and printed on its own.
if vecmax(abs(sunk)) gt 0.5
  echo "Error: an operating point failed, so the run prints no figure"
else
  let lsb = (sunk[15] - sunk[0])/14
  let steps = (sunk[1,15] - sunk[0,14])/lsb
  let ideal = vector(15)*0 + 1
  let ideal[7] = 0
  let dnl_lsb = vecmax(abs(steps - ideal))
  let min_step_lsb = vecmin(steps[0,6])
  if vecmin(steps[8,14]) lt min_step_lsb
    let min_step_lsb = vecmin(steps[8,14])
  end
  let zero_step_lsb = steps[7]
  let lsb_ua = lsb*1e6
  let fullscale_pos_ua = abs(sunk[15])*1e6
  let fullscale_neg_ua = abs(sunk[0])*1e6

* BUS TERMINALS
* Codes -7, -1, +1 and +7 (indices 0, 6, 9 and 15) give the largest current
* ratios between the buses.
  let ends = vector(16)*0
  let ends[0] = 1
  let ends[6] = 1
  let ends[9] = 1
  let ends[15] = 1
  let bus_gap_mv = vecmax(ends*abs(obus - dbus))*1e3
  let obus_n7_v = obus[0]
  let dbus_n7_v = dbus[0]
  let obus_n1_v = obus[6]
  let dbus_n1_v = dbus[6]
  let obus_p1_v = obus[9]
  let dbus_p1_v = dbus[9]
  let obus_p7_v = obus[15]
  let dbus_p7_v = dbus[15]
  echo "lsb_ua = $&lsb_ua"
  echo "dnl_lsb = $&dnl_lsb"
  echo "min_step_lsb = $&min_step_lsb"
  echo "zero_step_lsb = $&zero_step_lsb"
  echo "fullscale_pos_ua = $&fullscale_pos_ua"
  echo "fullscale_neg_ua = $&fullscale_neg_ua"
  echo "obus_n7_v = $&obus_n7_v"
  echo "dbus_n7_v = $&dbus_n7_v"
  echo "obus_n1_v = $&obus_n1_v"
  echo "dbus_n1_v = $&dbus_n1_v"
  echo "obus_p1_v = $&obus_p1_v"
  echo "dbus_p1_v = $&dbus_p1_v"
  echo "obus_p7_v = $&obus_p7_v"
  echo "dbus_p7_v = $&dbus_p7_v"
  echo "bus_gap_mv = $&bus_gap_mv"
.include dac_transfer.inc
end
.endc
.end
