ht_dac output current 450 ns after each word change of a search

* SUPPLY
vgnd vss 0 0
vsup vdd vss {vdd}

* PINS
* The counter changes the word at the falling edge of the 1 MHz loop clock,
* one word a microsecond with 1 ns edges. The words follow a search with
* b3 = 1 from the reset word 0000 (0000, 1000, 1001 to 1111), a restart
* (0000 twice) and a search with b3 = 0 (0001 to 0111).
iin vdd iref dc 20u
vhold iout vss {vdd/2}
vb3 b3 vss pwl(0 0 0.999u 0 1u {vdd} 8.999u {vdd} 9u 0)
vb2 b2 vss pwl(0 0 4.999u 0 5u {vdd} 8.999u {vdd} 9u 0 13.999u 0 14u {vdd})
vb1 b1 vss pwl(0 0 2.999u 0 3u {vdd} 4.999u {vdd} 5u 0 6.999u 0 7u {vdd} 8.999u {vdd} 9u 0
+ 11.999u 0 12u {vdd} 13.999u {vdd} 14u 0 15.999u 0 16u {vdd})
vb0 b0 vss pwl(0 0 1.999u 0 2u {vdd} 2.999u {vdd} 3u 0 3.999u 0 4u {vdd} 4.999u {vdd} 5u 0
+ 5.999u 0 6u {vdd} 6.999u {vdd} 7u 0 7.999u 0 8u {vdd} 8.999u {vdd} 9u 0 10.999u 0 11u {vdd}
+ 11.999u {vdd} 12u 0 12.999u 0 13u {vdd} 13.999u {vdd} 14u 0 14.999u 0 15u {vdd} 15.999u {vdd}
+ 16u 0 16.999u 0 17u {vdd})

* DIVIDER
xdut vdd vss b3 b2 b1 b0 iref iout ht_dac

* The trapezoidal rule rings point to point in the current of vhold after
* each edge, so the transient integrates with Gear's method.
.option method=gear

.control
stop when time > 17.99u
tran 1n 18u

* WINDOWS
* Word k holds from k us to k + 1 us. Its settled current is read 20 ns
* before the next change, and its current at the decision 450 ns after its
* own change. Word 9 is the restart, which the counter's start pulse holds
* for a whole period, so its decision comes in word 10.
let settled = vector(18)
let early = vector(18)
let word = 0
while word < 18
  let t_settled = word*1e-6 + 0.979e-6
  let t_early = word*1e-6 + 0.45e-6
  meas tran value find i(vhold) at=$&t_settled
  let settled[word] = value
  meas tran value find i(vhold) at=$&t_early
  let early[word] = value
  let word = word + 1
end

* FIGURES
* Word 8 is +7 and word 17 is -7.
let lsb = abs(settled[8] - settled[17])/14
let errors = abs(early - settled)/lsb
let errors[0] = 0
let errors[9] = 0
let settle_lsb = vecmax(errors)
let lsb_ua = lsb*1e6
echo "lsb_ua = $&lsb_ua"
echo "settle_lsb = $&settle_lsb"
.endc
.end
