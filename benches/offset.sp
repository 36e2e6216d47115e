Bandgap op-amp offset and VREF before trim
.include cells/bgr_top.spice

* supplies, vdd ramped up over 5 us with pd low
* An operating point failed in 16 of 100 mismatch samples, so the core is started by a transient
* from 0 V (uic) and read once settled. The start-up took most of the run's steps: an enable edge
* at 1 us after a 0.5 us ramp took 2000, this ramp 1460, with the same figures to 1e-6 mV and
* 1 uV in samples 1 and 2 at tt.
Vvdd vdd 0 pwl(0 0 5u {vdd})
Vvdd_lv vdd_lv 0 {vdd_lv}

* enabled throughout
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

* trim code 100000
Vtrim_high trim_high 0 pwl(0 0 5u {vdd})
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

* reltol 1e-5: with 1e-6 the start-up took 3200 steps and 22 s a sample; the figures of samples 1
* and 2 at tt moved by less than 1e-6 mV and 1 uV
.options method=gear reltol=1e-5 vntol=1e-9 abstol=1e-13

.control
set num_threads=1
save v(vref) v(xdut.xmacro.x) v(xdut.xmacro.y)

echo offset: transient from the supply ramp to a settled core
tran 20n 25u 0 50n uic

* Average over the last 5 us, long after the core has settled
* At tt VREF is within 1 uV of its value at 40 us from 15 us on, x - y within 5 nV (the first start,
* an enable edge at 1 us). In sample 2 at tt, VREF at 15 us and 20 us stood 2 uV and 1 uV above its
* value at 40 us, with that start and with this one.
meas tran vref_v avg v(vref) from=20u to=25u
meas tran vref_spread_v pp v(vref) from=20u to=25u > /dev/null
let offset_mv_trace = (v(xdut.xmacro.x) - v(xdut.xmacro.y)) * 1000
meas tran offset_mv avg offset_mv_trace from=20u to=25u

* A core that did not start or has not settled gives no figure
if vref_v lt 1
  echo "offset: the core did not start, vref is $&vref_v V"
  quit 1
end
if vref_spread_v gt 1e-5
  echo "offset: vref moved by $&vref_spread_v V over the last 5 us"
  quit 1
end
.endc

.end
