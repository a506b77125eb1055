ht_comparator offset, decision delay and supply rejection

.include comparator.inc

* INPUTS
* The common mode is held at the corner's nominal VDD/2. With cm_follows=1 it
* follows the DC supply instead, as both inputs do in the loop.
.param cm_follows=0
bcm cm vss v = {cm_follows}*v(vnom, vss)/2 + {(1 - cm_follows)*vdd/2}
vdiff dp jump 0
vjump jump vss pulse(0 0 0 100p 100p 1u 2u)
einp inp cm dp vss 0.5
einn inn cm dp vss -0.5

.control
.include setup.inc
.include trip.inc

* DELAY
* Each polarity is timed on the second of two decisions, the first one taken
* with the opposite input, because the SR latch holds the decision before.
* A transient whose out has not left the other rail at the second edge, or
* not crossed VDD/2 by the window's end, is run again with the long window.
* Like a probe, it is stopped just past its window rather than at its stop time.
* A delay beyond the long window is reported as the window and counted in
* edges, so the row fails rather than the run.
let delays = vector(2)
let index = 0
while index < 2
  let sense = 1 - 2*index
  let level = trip + sense*10m
  let before = -2*sense*10m
  alter vdiff dc = $&level
  let tries = 0
  while tries < 2
    let horizon = short_window
    if tries = 1
      let horizon = long_window
    end
    let width = horizon + 4n
    let cycle = 2*width
    let second = early + cycle
    let swap = early + width + 1n
    let ending = second + 50p + horizon
    let dstop = ending + 1n
    let clock = early - 50p
    alter @vjump[pulse] = [ $&before 0 $&swap 100p 100p 1u 2u ]
    alter @vphase[pulse] = [ 0 1 $&clock 100p 100p $&width $&cycle ]
    stop when time > $&ending
    tran 20p $&dstop
    delete all
    meas tran start_level find v(out) at=$&second
    let last = length(v(out)) - 1
    set timed = 0
    if sense*(v(out)[last] - vhalf) > 0 & sense*(start_level - vhalf) < 0
      set timed = 1
      meas tran clock_time when v(clk)=$&vhalf rise=2
      if sense > 0
        meas tran out_time when v(out)=$&vhalf rise=1 td=$&second
      else
        meas tran out_time when v(out)=$&vhalf fall=1 td=$&second
      end
      let taken = out_time - clock_time
      set taken = "$&taken"
    end
    destroy all
    let transients = transients + 1
    if $timed
      let delays[index] = $taken
      let tries = 2
    else
      if tries = 1
        let delays[index] = horizon
        let edges = edges + 1
      end
      let tries = tries + 1
    end
  end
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

* A rising step 2 ns before and at the clock edge is first probed at the DC
* shift of the level that the decision mostly sees, taken with this weight on
* the final level. A later rising step is first probed at the shift of the
* rising step before it, because the step's own kick sets most of its shift
* and that changes little from one lag to the next. A falling step is first
* probed at the mirror image of the rising one. A guess only sets where a
* search starts, never what it finds.
let lean = vector(2)
let lean[0] = 1
let lean[1] = 0.5

let window = 4m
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
      if case < 6
        let share = lean[floor((case - 2)/2)]
        let guess = trip + share*raised + (1 - share)*lowered
      else
        let guess = trip + shifts[case - 2]
      end
    else
      let guess = trip - shifts[case - 1] + raised + lowered
    end
  end
  if reach < res
    let reach = res
  end

* The reach from the first probe doubles until the decision turns, and the
* bracket is then halved down to the resolution. A trip point beyond the
* window is reported at its edge and counted in edges.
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
    .include probe.inc
    if verdict = 2 | verdict < 0
      let near = probe
      let far = probe
      let bracketed = 1
      let searching = 0
      if verdict < 0
        let failed = failed + 1
      end
    else
      if count = 0
        let first = verdict
        let toward = 1 - 2*verdict
        let near = probe
      else
        if verdict = first
          let near = probe
          if bracketed = 0
            if abs(probe - trip - toward*window) < 1n
              let searching = 0
              let edges = edges + 1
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

* FIGURES
* A run with a failed search prints no figure, so every row that reads it fails.
if failed > 0
  echo "Error: $&failed searches ended on an undecided probe without a bracket"
else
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
end
echo "transients = $&transients"
echo "long_probes = $&long_probes"
echo "window_edges = $&edges"
.endc
.end
