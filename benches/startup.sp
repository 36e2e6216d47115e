Bandgap start-up from the enable edge
.include cells/bgr_top.spice

* supplies, vdd ramped up in power-down
* The operating point fails at tt and ff at -40 C in Q1, even with every source at 0 V, so tran skips it (uic) and starts from 0 V.
Vvdd vdd 0 pwl(0 0 0.5u {vdd})
Vvdd_lv vdd_lv 0 {vdd_lv}

* enable edge at 1 us
Vpd pd_drive 0 pwl(0 0 0.5u {vdd} 1u {vdd} 1.01u 0)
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
save v(vref) v(pd)

echo startup: transient over the enable edge
* A 1 ns first step at each breakpoint: with 10 ns the step at the enable edge failed at tt,
* 125 C, 3.0 V (timestep too small at node r of the start-up cell).
tran 1n 40u 0 20n uic

* Find the edge and the final value
* Helper measures go to /dev/null, because every printed name = value line is taken as a figure.
let half_vdd = vecmax(v(pd)) / 2
meas tran edge_s when v(pd)=$&half_vdd fall=1 > /dev/null
meas tran vref_final_v find v(vref) at=40u

* Time the last entry into the 0.1% band
let band = abs(v(vref) - vref_final_v) - 1e-3 * vref_final_v
meas tran enter_s when band=0 fall=last > /dev/null
let settle_us = (enter_s - edge_s) * 1e6
echo "settle_us = $&settle_us"

* Peak of VREF after the edge
meas tran vref_peak_v max v(vref) from=$&edge_s to=40u
.endc

.end
