include = "signoff/trim_sky130.limits.toml"
name = "offset-bench-case"

[vars]
schematic = "build/netlists/sky130/{cell}.spice"
deck = "benches/offset.sp"

[library]
layout = ""
schematic = "$schematic"

[[cell]]
name = "ht_comparator"
ports = "vdd vss clk inp inn out"

[[bench]]
name = "offset"
deck = "$deck"
as_printed = ["ripple_error_mv", "ripple_late_mv"]
