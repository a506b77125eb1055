include = "signoff/trim_sg13g2.limits.toml"
name = "dac-bench-case"

[vars]
schematic = "build/netlists/sg13g2/{cell}.spice"

[library]
layout = ""
schematic = "$schematic"

[[cell]]
name = "ht_dac"
ports = "vdd vss b3 b2 b1 b0 iref iout"

[[bench]]
name = "dac"
deck = "benches/dac.sp"
as_printed = ["bus_gap_mv"]
