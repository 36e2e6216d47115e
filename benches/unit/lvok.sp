bgr_lvok vdd_lv lock-out transient
* Gear integration, because with the default trapezoidal rule Newton stalls on the stand-in vg
* at the falling edge of lsoff at ff and -40 C (timestep too small at 44.5 us).
.option abstol=1e-15 reltol=1e-4 method=gear

* supplies
vsup vdd 0 {vdd}
vcell vdd_cell 0 {vdd}
vlv vdd_lv 0 pwl(0 0 100u {vdd_lv} 200u {vdd_lv} 300u 0)

* vg from a diode-connected unit PMOS on a PTAT sink
xbias vg vg vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
bbias vg 0 i=5u*(temper+273.15)/300.15

* pd pulse through the pin resistance
vpd pd_src 0 pwl(0 0 150u 0 150.01u {vdd} 170u {vdd} 170.01u 0)
rpd pd_src pd 1k

xdut vdd_cell 0 vdd_lv vg pd lsoff bgr_lvok

* four shifters as load
xls1 vdd vdd_lv 0 0 out1 out_b1 lsoff bgr_ls
xls2 vdd vdd_lv 0 0 out2 out_b2 lsoff bgr_ls
xls3 vdd vdd_lv 0 0 out3 out_b3 lsoff bgr_ls
xls4 vdd vdd_lv 0 0 out4 out_b4 lsoff bgr_ls

* power-down copy with vg tied to vdd
vcell_off vdd_off 0 {vdd}
vls_off vdd_ls_off 0 {vdd}
xoff vdd_off 0 vdd_lv vdd_off vdd_off lsoff_off bgr_lvok
xls5 vdd_ls_off vdd_lv 0 0 out5 out_b5 lsoff_off bgr_ls
xls6 vdd_ls_off vdd_lv 0 0 out6 out_b6 lsoff_off bgr_ls
xls7 vdd_ls_off vdd_lv 0 0 out7 out_b7 lsoff_off bgr_ls
xls8 vdd_ls_off vdd_lv 0 0 out8 out_b8 lsoff_off bgr_ls

.control
save v(vdd) v(vdd_lv) v(lsoff) v(lsoff_off) v(pd) i(vcell) i(vcell_off) i(vls_off)
echo lvok: transient over the vdd_lv ramps and the pd pulse
tran 10n 320u 0 50n
let half = v(vdd)[0] / 2
let idd = -i(vcell)
let idd_off = -i(vcell_off)
let idd_ls_off = -i(vls_off)

echo lvok: trip points on the vdd_lv ramps
meas tran t_release_s when v(lsoff)=$&half fall=1
meas tran t_lock_s when v(lsoff)=$&half rise=last
meas tran lvok_threshold_v find v(vdd_lv) at=t_release_s
meas tran lvok_lock_v find v(vdd_lv) at=t_lock_s

echo lvok: lsoff in each state
meas tran lsoff_nolv_v find v(lsoff) at=5u
meas tran lsoff_lv_v find v(lsoff) at=145u
meas tran lsoff_pd_v find v(lsoff) at=165u
meas tran lsoff_after_pd_v find v(lsoff) at=195u
meas tran lsoff_off_v find v(lsoff_off) at=145u
meas tran lsoff_off_nolv_v find v(lsoff_off) at=315u

echo lvok: cell current with the bias on and in power-down
meas tran idd_lv_a avg idd from=140u to=149u
meas tran idd_pd_a avg idd_off from=140u to=149u
meas tran idd_pd_nolv_a avg idd_off from=310u to=319u
meas tran idd_pd_shifters_a avg idd_ls_off from=140u to=149u
let idd_lv_na = idd_lv_a * 1e9
let idd_pd_na = idd_pd_a * 1e9
let idd_pd_nolv_na = idd_pd_nolv_a * 1e9
let idd_pd_shifters_na = idd_pd_shifters_a * 1e9
print idd_lv_na idd_pd_na idd_pd_nolv_na idd_pd_shifters_na
.endc
.end
