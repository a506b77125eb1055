* ONE PROBE
* The decision at vdiff = probe is the sign of v(outp) - v(outn) once the two
* are spread apart. A regenerating latch that far apart no longer turns back,
* so the transient is stopped there. It may run for the whole probe window,
* inside a clock high phase 4 ns longer, and a probe costs only the time that
* the latch takes to decide. verdict is 1 when inp wins and 0 when inn wins. A
* probe still undecided at the window's end gives verdict 2 (the trip point
* lies at the probe) when the probes two steps below and above it decide 0
* and 1, and verdict -1 otherwise, which fails the run. A probe that decides
* later than the short window is counted in long_probes.
* A transient that reaches its stop time can end on a last step of a few ULP,
* below ngspice's minimum step, and fail with 'Timestep too small'. So every
* transient runs towards a stop 1 ns past its window and is stopped at the
* first time point past the window's end.
let points = vector(3)
let points[0] = probe
let points[1] = probe - 2*res
let points[2] = probe + 2*res
let seen = vector(3)
let seen[0] = -1
let seen[1] = -1
let seen[2] = -1
let verdict = -1
let clock = edge - 50p
let spot = 0
while spot < 3
  let level = points[spot]
  alter vdiff dc = $&level
  let ending = edge + 50p + probe_window
  let tstop = ending + 1n
  let width = probe_window + 4n
  let cycle = 2*width
  alter @vphase[pulse] = [ 0 1 $&clock 100p 100p $&width $&cycle ]
  stop when v(decision) > $&spread
  stop when v(decision) < -$&spread
  stop when time > $&ending
  tran $&step $&tstop
  delete all
  if v(xdut.q)[0] > vhalf
    echo "Error: the SR latch did not start reset"
  end
  let last = length(v(decision)) - 1
  let gap = v(decision)[last]
  let taken = time[last] - edge
  set gap = "$&gap"
  set taken = "$&taken"
  destroy all
  let transients = transients + 1
  let gap = $gap
  if abs(gap) > spread
    let seen[spot] = 0
    if gap > 0
      let seen[spot] = 1
    end
    if $taken > short_window
      let long_probes = long_probes + 1
    end
  end
  if spot = 0
    if seen[0] >= 0
      let verdict = seen[0]
      let spot = 3
    end
  end
  if spot = 2
    if seen[1] = 0 & seen[2] = 1
      let verdict = 2
    end
  end
  let spot = spot + 1
end
