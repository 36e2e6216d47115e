Bandgap start-up from a supply ramp
.include cells/bgr_top.spice

* supply ramp from 0 V, 1 ms first and 1 us after alterparam
.param ramp=1m
Vvdd vdd 0 pwl(0 0 {ramp} {vdd})
Vvdd_lv vdd_lv 0 {vdd_lv}

* enabled throughout
Rpd 0 pd 1k

* trim code 100000, its high bit on the ramping supply
Rtrim5 vdd trim5 1k
Rtrim4 0 trim4 1k
Rtrim3 0 trim3 1k
Rtrim2 0 trim2 1k
Rtrim1 0 trim1 1k
Rtrim0 0 trim0 1k

* test inputs held low
Rsel_vbe 0 lv_sel_vbe 1k
Rsel_ptat 0 lv_sel_ptat 1k
Rsel_vref 0 lv_sel_vref 1k
Rcomp_off 0 lv_comp_off 1k

* loads
Cvref vref 0 5p
Catest atest 0 20p

Xdut vdd 0 vdd_lv pd trim5 trim4 trim3 trim2 trim1 trim0 vref atest
+ lv_sel_vbe lv_sel_ptat lv_sel_vref lv_comp_off bgr_analog

.options method=gear reltol=1e-4 abstol=1e-12

.control
set num_threads=1
save v(vref) v(vdd)

* Time the last entry into the 0.1% band after each ramp
* A VREF that is already in the band when the ramp ends settles in 0 us.
* Each ramp has its own measure names, so a failed measure cannot reuse the other ramp's value.
echo ramp: vdd from 0 V in 1 ms
tran 100n 1.04m 0 200n uic
meas tran vref_slow_v find v(vref) at=1.04m
let band = abs(v(vref) - vref_slow_v) - 1e-3 * vref_slow_v
meas tran enter_slow_s when band=0 fall=last > /dev/null
meas tran ramp_slow_vdd_v find v(vdd) at=enter_slow_s
let ramp_slow_us = 0
if enter_slow_s > 1m
  let ramp_slow_us = (enter_slow_s - 1m) * 1e6
end
echo "ramp_slow_us = $&ramp_slow_us"
meas tran ramp_slow_peak_v max v(vref) from=0 to=1.04m

echo ramp: vdd from 0 V in 1 us
alterparam ramp=1u
reset
tran 10n 41u 0 20n uic
meas tran vref_fast_v find v(vref) at=41u
let band = abs(v(vref) - vref_fast_v) - 1e-3 * vref_fast_v
meas tran enter_fast_s when band=0 fall=last > /dev/null
let ramp_fast_us = 0
if enter_fast_s > 1u
  let ramp_fast_us = (enter_fast_s - 1u) * 1e6
end
echo "ramp_fast_us = $&ramp_fast_us"
meas tran ramp_fast_peak_v max v(vref) from=0 to=41u
.endc

.end
