include = "signoff/aaf_core.limits.toml"

[library]
cells = ["aaf_core"]
layout = "build/layout/{cell}.gds"
schematic = "build/lvs/{cell}.spice"

[[bench]]
name = "stability"
deck = "benches/stability.sp"
