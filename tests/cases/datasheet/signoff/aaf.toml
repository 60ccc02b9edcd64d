include = "signoff/aaf.limits.toml"

[library]
cells = ["aaf_core"]
layout = "build/layout/{cell}.gds"
schematic = "build/lvs/{cell}.spice"
extracted = "build/pex/{cell}.spice"

[[bench]]
name = "function"
deck = "benches/function.sp"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "thd"
deck = "benches/thd.sp"

[[bench]]
name = "supply"
deck = "benches/supply.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "powerup"
deck = "benches/powerup.sp"

[[bench]]
name = "overload"
deck = "benches/overload.sp"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[bench]]
name = "rating"
deck = "benches/rating.sp"

[[bench]]
name = "model"
cell = "aaf_core"
command = "python3 -m model.bench"

[[spec]]
name = "gate_max"
figure = "function.gate_max_v"
max = 3.3
unit = "V"
about = "gate-oxide voltage, function bench"

[[spec]]
name = "gate_max_slow_3v6"
figure = "function.gate_max_v"
max = 3.3
unit = "V"
corners = ["slow"]
at = {vdd = 3.6}
reason = "test case"
about = "gate-oxide voltage at 3.6 V with slow transistors"

[[spec]]
name = "gate_max_late_bias"
figure = "powerup.gate_max_v"
max = 3.3
unit = "V"
about = "gate-oxide voltage, ibias late"

[[spec]]
name = "overload_plate_min"
figure = "overload.plate_min_v"
min = -0.3
unit = "V"
corners = ["slow", "fast"]
at = {vdd = 3.6}
reason = "test case"
about = "lowest bank plate under overload"

[[spec]]
name = "overload_gate_max"
figure = "overload.gate_max_v"
max = 3.6
unit = "V"
corners = ["slow", "fast"]
at = {vdd = 3.6}
reason = "test case"
about = "gate-oxide voltage under overload"
