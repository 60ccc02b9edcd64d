kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = 125
res = "bcs"
cap = "bcs"

[[spec]]
name = "core_phase_margin"
figure = "stability.phase_margin_deg"
min = 55
unit = "deg"
cell = "aaf_core"
about = "phase margin of the core"
