bgr_core first-order curve over temperature
.options reltol=1e-5 vntol=1e-8 abstol=1e-12 rshunt=1e12

* Supply and enable
vsupply vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k

* Core with its start-up and the ladder at code 100000, no curvature cells
xcore vdd 0 vref vbe x y q2 vg vg vcp r2a r2b pd pd_b o1 nb bgr_core
xstartup vdd 0 vg vcp pd pd_b o1 nb bgr_startup
xtrim r2a r2b 0 trim5 0 0 0 0 0 bgr_trim
vtrim trim5_src 0 {vdd}
rtrim trim5_src trim5 1k
cload vref 0 5p

.control
echo core: DC sweep from 25 C down to -40 C
dc temp 25 -40 -2.5
let cmax = vecmax(v(vref))
let cmin = vecmin(v(vref))
let cold_end = v(vref)[26]
set cmax = "$&cmax"
set cmin = "$&cmin"
set cold_end = "$&cold_end"

echo core: DC sweep from 25 C up to 125 C
dc temp 25 125 2.5
let hmax = vecmax(v(vref))
let hmin = vecmin(v(vref))
let vmax = ($cmax + hmax + abs($cmax - hmax)) / 2
let vmin = ($cmin + hmin - abs($cmin - hmin)) / 2
let v27 = v(vref)[0] + (v(vref)[1] - v(vref)[0]) * 0.8
let hot_end = v(vref)[40]
let box = (vmax - vmin) / v27 / 165 * 1e6
echo core_vref_m40_v = $cold_end
echo core_vref_27_v = $&v27
echo core_vref_125_v = $&hot_end
echo core_box_ppm = $&box
.endc
.end
