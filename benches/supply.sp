Bandgap supply current, enabled and powered down
.include cells/bgr_top.spice

* supplies, vdd ramped up in power-down
* The operating point fails at tt and ff at -40 C in Q1, even with every source at 0 V, so tran skips it (uic) and starts from 0 V.
Vvdd vdd 0 pwl(0 0 0.5u {vdd})
Vvdd_lv vdd_lv 0 {vdd_lv}

* enable at 1 us, power down at 45 us
Vpd pd_drive 0 pwl(0 0 0.5u {vdd} 1u {vdd} 1.01u 0 45u 0 45.01u {vdd})
Rpd pd_drive pd 1k

* trim code 100000
Vtrim_high trim_high 0 pwl(0 0 0.5u {vdd})
Rtrim5 trim_high trim5 1k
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
save i(vvdd) i(vvdd_lv) v(vref)

echo supply: transient with enable at 1 us and power-down at 45 us
* A 1 ns first step at each breakpoint: with 10 ns the step at the enable edge failed at tt,
* 125 C, 3.0 V (timestep too small at node r of the start-up cell).
* Steps of at most 100 ns: with 20 ns the supply and power-down currents at tt and at four
* crossings moved by less than 0.01%, in half the time
tran 1n 100u 0 100n uic

* Average the currents over settled windows
* The windows are 20 us and 35 us long to average out about 1 nA of solver noise in the supply current.
let idd = -i(vvdd)
let idd_lv = -i(vvdd_lv)
meas tran idd_on avg idd from=20u to=40u > /dev/null
meas tran idd_lv_on avg idd_lv from=20u to=40u > /dev/null
meas tran idd_off avg idd from=65u to=100u > /dev/null
meas tran idd_lv_off avg idd_lv from=65u to=100u > /dev/null
meas tran vref_on_v find v(vref) at=40u
meas tran vref_off_v find v(vref) at=100u

* Print in microamps
let idd_ua = idd_on * 1e6
let ipd_ua = idd_off * 1e6
let idd_lv_ua = idd_lv_on * 1e6
let idd_lv_pd_ua = idd_lv_off * 1e6
echo "idd_ua = $&idd_ua"
echo "ipd_ua = $&ipd_ua"
echo "idd_lv_ua = $&idd_lv_ua"
echo "idd_lv_pd_ua = $&idd_lv_pd_ua"
.endc

.end
