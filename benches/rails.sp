* aaf_rails alone, vsw and vlo against vdd and temperature
.include models.inc
.include cells.inc
.param vdd=3.3

vdd vdd 0 {vdd}
xrails vdd 0 vsw vlo aaf_rails

.control
set num_threads=1

* corner supply and temperature
op
let vsw_v = v(vsw)
let vlo_v = v(vlo)
let vsw_ratio = v(vsw) / v(vdd)
let vlo_ratio = v(vlo) / v(vdd)
let vsw_deviation_ppm = 1e6 * (vsw_ratio * 30 / 26 - 1)
let vlo_deviation_ppm = 1e6 * (vlo_ratio * 30 / 3 - 1)
let idd_ua = -1e6 * i(vdd)
print vsw_v vlo_v vsw_ratio vlo_ratio vsw_deviation_ppm vlo_deviation_ppm idd_ua

* vdd from zero
* The spreads are taken from index 10 (0.5 V) up, where the ratios are defined.
dc vdd 0 3.6 0.05
let top = length(v(vdd)) - 1
let sw = v(vsw)[10,top] / v(vdd)[10,top]
let lo = v(vlo)[10,top] / v(vdd)[10,top]
let vsw_vdd_spread_ppm = 1e6 * (vecmax(sw) - vecmin(sw)) / mean(sw)
let vlo_vdd_spread_ppm = 1e6 * (vecmax(lo) - vecmin(lo)) / mean(lo)
let vsw_3v6_v = v(vsw)[top]
let idd_3v6_ua = -1e6 * i(vdd)[top]
print vsw_vdd_spread_ppm vlo_vdd_spread_ppm vsw_3v6_v idd_3v6_ua

* -40 to 125 C at the corner supply
dc temp -40 125 5
let top = length(v(vdd)) - 1
let sw = v(vsw) / v(vdd)
let lo = v(vlo) / v(vdd)
let vsw_temp_spread_ppm = 1e6 * (vecmax(sw) - vecmin(sw)) / mean(sw)
let vlo_temp_spread_ppm = 1e6 * (vecmax(lo) - vecmin(lo)) / mean(lo)
let idd_cold_ua = -1e6 * i(vdd)[0]
let idd_hot_ua = -1e6 * i(vdd)[top]
print vsw_temp_spread_ppm vlo_temp_spread_ppm idd_cold_ua idd_hot_ua
.endc
.end
