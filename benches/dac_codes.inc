* CODES
* Included by the dac and loop_residual benches, whose divider is xdac, driven
* by vb3 to vb0 with iout held by vhold, and which set vnom to the supply.
* Index k holds the signed value k - 7 for k < 8 (b3 = 0, magnitude 7 - k) and
* k - 8 for k >= 8 (b3 = 1), so k runs from -7 through -0 and +0 to +7. The
* current sunk from iout leaves vhold at its plus end, so it is -i(vhold).
* Each current starts at 1 A, far beyond any solved code, so a code whose op
* failed keeps it and the run fails below.
let sunk = vector(16)*0 + 1
let obus = vector(16)
let dbus = vector(16)
let index = 0
while index < 16
  let negative = index lt 8
  let magnitude = negative*(7 - index) + (1 - negative)*(index - 8)
  let level3 = (1 - negative)*vnom
  let level2 = floor(magnitude/4)*vnom
  let level1 = (floor(magnitude/2) % 2)*vnom
  let level0 = (magnitude % 2)*vnom
  alter vb3 dc = $&level3
  alter vb2 dc = $&level2
  alter vb1 dc = $&level1
  alter vb0 dc = $&level0
  op
  let sunk[index] = -vhold#branch
  let obus[index] = v(xdac.obus)
  let dbus[index] = v(xdac.dbus)
  destroy all
  let index = index + 1
end
