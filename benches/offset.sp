ht_comparator offset, decision delay and supply rejection

* SUPPLY
vgnd vss 0 0
vsup vnom vss {vdd}
vrip vdd vnom pulse(0 0 0 100p 100p 1u 2u)

* CLOCK
* The high level follows vdd, as it would from a clock buffer on the same rail.
vphase phase vss pulse(0 1 0.3n 100p 100p 10n 20n)
bclk clk vss v = v(phase, vss) * v(vdd, vss)

* INPUTS
vcm cm vss {vdd/2}
vdiff dp jump 0
vjump jump vss pulse(0 0 0 100p 100p 1u 2u)
einp inp cm dp vss 0.5
einn inn cm dp vss -0.5

* COMPARATOR
xdut vdd vss clk inp inn out ht_comparator
cload out vss 10f

* Every transient starts with the SR latch reset (out low). The load of the
* latch on outp and outn depends on its state, and moves the trip point by
* about 40 uV, so a state left to the operating point would add that much noise.
.ic v(xdut.q)=0

.control
save v(out) v(clk) v(xdut.q)

* SETTINGS
let vnom = @vsup[dc]
let vhalf = vnom/2
let early = 0.35n
let late = 2.35n
let after = 6n
let step = 20p
let width = 10n
let period = 20n
let res = 20u
let window = 4m
let transients = 0

* TRIP POINT
let tstop = early + after
let lo = -25m
let hi = 25m
while hi - lo > res
  let probe = (lo + hi)/2
  alter vdiff dc = $&probe
  tran $&step $&tstop
  if v(xdut.q)[0] > vhalf
    echo "Error: the SR latch did not start reset"
  end
  set up = 0
  if v(out)[length(v(out)) - 1] > vhalf
    set up = 1
  end
  destroy all
  let transients = transients + 1
  if $up
    let hi = probe
  else
    let lo = probe
  end
end
let trip = (lo + hi)/2

* DELAY
* Each polarity is timed on the second of two decisions, the first one taken
* with the opposite input, because the SR latch holds the decision before.
let delays = vector(2)
let second = early + period
let swap = early + width + 1n
let dstop = second + after
let index = 0
while index < 2
  let sense = 1 - 2*index
  let level = trip + sense*10m
  let before = -2*sense*10m
  alter vdiff dc = $&level
  alter @vjump[pulse] = [ $&before 0 $&swap 100p 100p 1u 2u ]
  tran 10p $&dstop
  meas tran clock_time when v(clk)=$&vhalf rise=2
  if sense > 0
    meas tran out_time when v(out)=$&vhalf rise=1 td=$&second
  else
    meas tran out_time when v(out)=$&vhalf fall=1 td=$&second
  end
  let taken = out_time - clock_time
  set taken = "$&taken"
  destroy all
  let transients = transients + 1
  let delays[index] = $taken
  let index = index + 1
end
alter @vjump[pulse] = [ 0 0 0 100p 100p 1u 2u ]
let delay = vecmax(delays)

* SUPPLY CASES
* Cases 0 and 1 hold VDD 5 percent high and low. Cases 2 to 13 step VDD by
* 50 mV at each lag from the clock edge, rising first and then falling.
let lags = vector(6)
let lags[0] = -2n
let lags[1] = 0
let lags[2] = 2n
let lags[3] = 0.25*delay
let lags[4] = 0.5*delay
let lags[5] = 0.75*delay

* A rising step is first probed at the DC shift of the level that the decision
* mostly sees, taken with this weight on the final level. A falling step is
* first probed at the mirror image of the rising one. Either guess only sets
* where a search starts, never what it finds.
let lean = vector(6)
let lean[0] = 1
let lean[1] = 0.5
let lean[2] = 0
let lean[3] = 0.5
let lean[4] = 0
let lean[5] = 0

let shifts = vector(14)
let case = 0
while case < 14
  let edge = early
  let reach = res
  if case < 2
    let level = vnom*(1.05 - 0.1*case)
    alter vsup dc = $&level
    alter @vrip[pulse] = [ 0 0 0 100p 100p 1u 2u ]
    if case = 0
      let guess = trip
      let reach = 1m
    else
      let guess = trip - shifts[0]
      let reach = abs(shifts[0])/2
    end
  else
    alter vsup dc = $&vnom
    let sense = 1 - 2*((case - 2) % 2)
    let lag = lags[floor((case - 2)/2)]
    if lag < 0
      let edge = late
    end
    let low = -sense*25m
    let high = sense*25m
    let onset = edge + lag - 50p
    alter @vrip[pulse] = [ $&low $&high $&onset 100p 100p 1u 2u ]
    if sense > 0
      let share = lean[floor((case - 2)/2)]
      let guess = trip + share*raised + (1 - share)*lowered
    else
      let guess = trip - shifts[case - 1] + raised + lowered
    end
  end
  if reach < res
    let reach = res
  end
  let clock = edge - 50p
  alter @vphase[pulse] = [ 0 1 $&clock 100p 100p $&width $&period ]
  let tstop = edge + after

* The reach from the first probe doubles until the decision turns, and the
* bracket is then halved down to the resolution. A trip point beyond the
* window is reported at its edge.
  let count = 0
  let searching = 1
  let bracketed = 0
  let near = guess
  let far = guess
  let first = 0
  let toward = 0
  while searching
    if count = 0
      let probe = guess
    else
      if bracketed
        let probe = (near + far)/2
      else
        let probe = guess + toward*reach
      end
    end
    if probe > trip + window
      let probe = trip + window
    end
    if probe < trip - window
      let probe = trip - window
    end
    alter vdiff dc = $&probe
    tran $&step $&tstop
    set up = 0
    if v(out)[length(v(out)) - 1] > vhalf
      set up = 1
    end
    destroy all
    let transients = transients + 1
    let up = $up
    if count = 0
      let first = up
      let toward = 1 - 2*up
      let near = probe
    else
      if up = first
        let near = probe
        if bracketed = 0
          if abs(probe - trip - toward*window) < 1n
            let searching = 0
          end
          let reach = 2*reach
        end
      else
        let far = probe
        let bracketed = 1
      end
    end
    if bracketed
      if abs(far - near) < 1.001*res
        let searching = 0
      end
    end
    let count = count + 1
  end
  if bracketed
    let shifts[case] = (near + far)/2 - trip
  else
    let shifts[case] = near - trip
  end

* DC shift at VDD 25 mV above and below nominal, from a parabola through
* the two held cases
  if case = 1
    let span = 0.05*vnom
    let slope = (shifts[0] - shifts[1])/(2*span)
    let curve = (shifts[0] + shifts[1])/(2*span*span)
    let raised = slope*25m + curve*625u
    let lowered = -slope*25m + curve*625u
  end
  let case = case + 1
end
alter vsup dc = $&vnom
alter @vrip[pulse] = [ 0 0 0 100p 100p 1u 2u ]
alter @vphase[pulse] = [ 0 1 0.3n 100p 100p $&width $&period ]

* FIGURES
let supply_shift = vecmax(abs(shifts[0,1]))
if supply_shift < res
  let supply_shift = res
end
let offset_mv = trip*1e3
let delay_rise_ns = delays[0]*1e9
let delay_fall_ns = delays[1]*1e9
let delay_ns = delay*1e9
let psrr_db = 20*log10(0.05*vnom/supply_shift)
let ripple_error_mv = vecmax(abs(shifts[2,13]))*1e3
let ripple_late_mv = vecmax(abs(shifts[8,13]))*1e3
echo "offset_mv = $&offset_mv"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
echo "psrr_db = $&psrr_db"
echo "ripple_error_mv = $&ripple_error_mv"
echo "ripple_late_mv = $&ripple_late_mv"
echo "transients = $&transients"
.endc
.end
