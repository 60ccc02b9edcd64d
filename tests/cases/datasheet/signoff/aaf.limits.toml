kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "test case"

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
name = "fc_fast"
figure = "ac.fc_fast_hz"
min = 550e3
max = 1450e3
unit = "Hz"
about = "-3 dB corner, fast range"

[[spec]]
name = "thd_fast"
figure = "thd.fast_dbc"
max = -60
unit = "dBc"
corners = ["slow"]
reason = "test case"
about = "THD, fast range"

[[spec]]
name = "supply_current"
figure = "supply.idd_ma"
max = 1.6
unit = "mA"
corners = ["typ"]
reason = "test case"
about = "supply current"

[[spec]]
name = "ratio_mismatch"
figure = "ac.ratio"
min = 9.7
max = 10.3
samples = 4
about = "range ratio, every mismatch sample"

[[spec]]
name = "model_fc_fast"
figure = "model.fc_error_fast_pct"
max = 5
unit = "%"
about = "model against transistors, fast range"

[[spec]]
name = "noise_fast"
figure = "noise.fast_uv"
max = 60
unit = "uV"
stretch = true
about = "output noise"

[[spec]]
name = "offset"
figure = "offset.out_mv"
min = -10
max = 10
unit = "mV"
samples = 4
statistic = "3sigma"
stretch = true
about = "untrimmed output offset"
