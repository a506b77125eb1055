* TRIP POINT
* Bisection of the differential input from -25 mV to +25 mV down to the
* resolution. A trip point on the range's edge is counted in edges.
let lo = -25m
let hi = 25m
while hi - lo > res
  let probe = (lo + hi)/2
  .include probe.inc
  if verdict = 1
    let hi = probe
  end
  if verdict = 0
    let lo = probe
  end
  if verdict = 2 | verdict < 0
    let lo = probe
    let hi = probe
  end
  if verdict < 0
    let failed = failed + 1
  end
end
let trip = (lo + hi)/2
if abs(trip) > 25m - res
  let edges = edges + 1
end
