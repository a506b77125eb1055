* SEARCH SETTINGS
save v(out) v(clk) v(xdut.q) v(xdut.outp) v(xdut.outn) v(decision)
let vnom = @vsup[dc]
let vhalf = vnom/2
let spread = vnom/8
let early = 0.35n
let late = 2.35n
let step = probe_step
let res = 20u
let edge = early
let transients = 0
let long_probes = 0
let edges = 0
let failed = 0
