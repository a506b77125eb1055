include = "signoff/trim_sg13g2.limits.toml"
name = "loop-stops-case"

# Runs of the SG13G2 loop bench that stopped with 'Timestep too small' after a clock edge, at the corners
# where they stopped. The sf corner and the bcs passives are not locked corners. A test points deck or netlists
# at a patched copy.
[vars]
deck = "benches/loop.sp"
netlists = "build/netlists/sg13g2"

[library]
layout = ""
schematic = "$netlists/{cell}.spice"

[[cell]]
name = "ht_trim"
ports = "vdd vss clk inp inn out b3 b2 b1 b0 iref iout"

[spice]
include = ["benches/sg13g2_logic.inc"]

[[bench]]
name = "loop"
deck = "$deck"

[[corner]]
name = "tt_bcs"
process = "tt"
vdd = 1.20
temp = 27
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "sf"
process = "sf"
vdd = 1.20
temp = 27
