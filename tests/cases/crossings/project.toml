include = "limits.toml"

[[cell]]
name = "core"
schematic = "circuits/core.spice"

[[bench]]
name = "switch"
deck = "benches/switch.sp"

[[bench]]
name = "step"
deck = "benches/step.sp"
post = "python3 -m blellip.post step"

[[bench]]
name = "ripple"
deck = "benches/ripple.sp"

[[spec]]
name = "switch_ron"
figure = "switch.ron_kohm"
max = 5
unit = "kohm"
about = "Transmission-gate on-resistance"

[[spec]]
name = "switch_ron_low_supply"
figure = "switch.ron_kohm"
max = 5
unit = "kohm"
at = {vdd = 1.62}
