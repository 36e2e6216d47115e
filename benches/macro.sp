Bandgap macro with its test interface
.include cells/bgr_top.spice

* supplies
* vdd_lv drops to 0 V at 190 us and returns at 200 us.
Vvdd vdd 0 {vdd}
Vvdd_lv vdd_lv 0 pwl(0 {vdd_lv} 190u {vdd_lv} 191u 0 200u 0 201u {vdd_lv})

* enable at 5 us, power down at 220 us
Vpd pd_drive 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 220u 0 220.01u {vdd})
Rpd pd_drive pd 1k

* trim code 100000
Vtrim_high trim_high 0 {vdd}
Rtrim5 trim_high trim5 1k
Rtrim4 0 trim4 1k
Rtrim3 0 trim3 1k
Rtrim2 0 trim2 1k
Rtrim1 0 trim1 1k
Rtrim0 0 trim0 1k

* test words, loaded serially into the register
.include benches/macro_words.sp

* loads
Cvref vref 0 5p
Catest atest 0 20p

Xdut vdd 0 vdd_lv pd trim5 trim4 trim3 trim2 trim1 trim0 vref atest
+ tclk tdi tload rst_n bgr_top

* Charge the test pin from the tester during power-down
* 12 uA for 1 us lifts an open 20 pF pin by 0.6 V. A closed gate would share the charge
* with a source that sits at 0 V in power-down and bleed it away.
Icharge 0 atest pwl(0 0 0.5u 0 0.51u 12u 1.5u 12u 1.51u 0)

.options method=gear reltol=1e-4 abstol=1e-12

* Start Newton near the running core
* With no guess, no stepping method and not the transient fallback found the operating point
* at slow_cold once Q1 to Q3 became 112 unit instances.
.nodeset v(xdut.vg)={vdd-1.1} v(vref)=1.2 v(xdut.xmacro.x)=0.75 v(xdut.xmacro.y)=0.75 v(xdut.xmacro.q2)=0.7 v(xdut.xmacro.vcp)={vdd-1.6}

.control
set num_threads=1
save v(vdd) v(vref) v(atest) v(xdut.xmacro.vbe) v(xdut.xmacro.xtestmux.ptat)
+ v(xdut.xmacro.sel_vbe) v(xdut.xmacro.sel_vbe_b) v(xdut.xmacro.sel_ptat) v(xdut.xmacro.sel_ptat_b)
+ v(xdut.xmacro.sel_vref) v(xdut.xmacro.sel_vref_b) v(xdut.xmacro.comp_off)
+ v(xdut.xmacro.xinject.ia) v(xdut.xmacro.xextract.ib)

echo macro: transient from power-down through the test sequence
tran 10n 235u 0 50n
let rail = v(vdd)[0]
let half_rail = rail / 2
let checks_failed = 0

* Combine the selects into their worst levels
let sel_high = v(xdut.xmacro.sel_vbe)
let sel_high = (sel_high + v(xdut.xmacro.sel_ptat) + abs(sel_high - v(xdut.xmacro.sel_ptat))) / 2
let sel_high = (sel_high + v(xdut.xmacro.sel_vref) + abs(sel_high - v(xdut.xmacro.sel_vref))) / 2
let sel_high = (sel_high + v(xdut.xmacro.comp_off) + abs(sel_high - v(xdut.xmacro.comp_off))) / 2
let sel_b_low = v(xdut.xmacro.sel_vbe_b)
let sel_b_low = (sel_b_low + v(xdut.xmacro.sel_ptat_b) - abs(sel_b_low - v(xdut.xmacro.sel_ptat_b))) / 2
let sel_b_low = (sel_b_low + v(xdut.xmacro.sel_vref_b) - abs(sel_b_low - v(xdut.xmacro.sel_vref_b))) / 2

* Check power-down after start
* Helper measures go to /dev/null, because every name = value line in the log is read as a figure.
echo macro: power-down after start
meas tran sel_start_v max sel_high from=1u to=4.9u
meas tran sel_b_start_v min sel_b_low from=1u to=4.9u
meas tran atest_before find v(atest) at=0.4u > /dev/null
meas tran atest_charged find v(atest) at=1.6u > /dev/null
meas tran atest_held find v(atest) at=4.9u > /dev/null
let atest_charge_v = atest_charged - atest_before
let atest_hold_mv = (atest_held - atest_charged) * 1000
echo "atest_charge_v = $&atest_charge_v"
echo "atest_hold_mv = $&atest_hold_mv"
if sel_start_v > 0.05
  echo "macro: FAIL a select is not low in power-down after start"
  let checks_failed = checks_failed + 1
end
if sel_b_start_v < rail - 0.05
  echo "macro: FAIL an inverted select is not at vdd in power-down after start"
  let checks_failed = checks_failed + 1
end
if atest_charge_v < 0.55 | abs(atest_hold_mv) > 5
  echo "macro: FAIL atest is driven in power-down"
  let checks_failed = checks_failed + 1
end

echo macro: vref after enable
meas tran vref_enabled find v(vref) at=29u > /dev/null

echo macro: atest on each source
meas tran atest_vbe find v(atest) at=69u > /dev/null
meas tran source_vbe find v(xdut.xmacro.vbe) at=69u > /dev/null
meas tran atest_ptat find v(atest) at=111u > /dev/null
meas tran source_ptat find v(xdut.xmacro.xtestmux.ptat) at=111u > /dev/null
meas tran atest_vref find v(atest) at=153u > /dev/null
meas tran source_vref find v(vref) at=153u > /dev/null
let atest_vbe_err_mv = (atest_vbe - source_vbe) * 1000
let atest_ptat_err_mv = (atest_ptat - source_ptat) * 1000
let atest_vref_err_mv = (atest_vref - source_vref) * 1000
echo "atest_vbe_v = $&atest_vbe"
echo "atest_ptat_v = $&atest_ptat"
echo "atest_vbe_err_mv = $&atest_vbe_err_mv"
echo "atest_ptat_err_mv = $&atest_ptat_err_mv"
echo "atest_vref_err_mv = $&atest_vref_err_mv"
if abs(atest_vbe_err_mv) > 1
  echo "macro: FAIL atest does not follow vbe"
  let checks_failed = checks_failed + 1
end
if abs(atest_ptat_err_mv) > 1
  echo "macro: FAIL atest does not follow the ptat node"
  let checks_failed = checks_failed + 1
end
if abs(atest_vref_err_mv) > 1
  echo "macro: FAIL atest does not follow vref"
  let checks_failed = checks_failed + 1
end

echo macro: curvature currents off
meas tran inject_node find v(xdut.xmacro.xinject.ia) at=184u > /dev/null
meas tran extract_ib_v find v(xdut.xmacro.xextract.ib) at=184u > /dev/null
meas tran vdd_at_v find v(vdd) at=184u > /dev/null
let extract_node = vdd_at_v - extract_ib_v
meas tran vref_comp_off_v find v(vref) at=184u
let comp_off_node_mv = (inject_node + extract_node + abs(inject_node - extract_node)) / 2 * 1000
let vref_comp_shift_mv = (vref_comp_off_v - source_vref) * 1000
echo "comp_off_node_mv = $&comp_off_node_mv"
echo "vref_comp_shift_mv = $&vref_comp_shift_mv"
if comp_off_node_mv > 20
  echo "macro: FAIL a curvature current still flows with comp_off set"
  let checks_failed = checks_failed + 1
end
if abs(vref_comp_shift_mv) < 0.1
  echo "macro: FAIL vref does not move with comp_off set"
  let checks_failed = checks_failed + 1
end

* Excursion of VREF while comp_off is set at 155 us and cleared at 185 us, from its value
* before each edge; VREF must be back within 0.2 mV of its value before the toggle by 199 us.
* The core takes about 10 us to recover from either edge (at tt and slow_cold), and the removal
* of vdd_lv from 190 us to 201 us does not reach VREF.
echo macro: comp_off toggled while the core runs
meas tran toggle_set_min min v(vref) from=155u to=170u > /dev/null
meas tran toggle_set_max max v(vref) from=155u to=170u > /dev/null
meas tran toggle_clear_min min v(vref) from=185u to=189.5u > /dev/null
meas tran toggle_clear_max max v(vref) from=185u to=189.5u > /dev/null
meas tran vref_after_toggle_v find v(vref) at=199u > /dev/null
* The larger of two values a and b is (a + b + |a - b|) / 2
let set_low = abs(toggle_set_min - source_vref)
let set_high = abs(toggle_set_max - source_vref)
let clear_low = abs(toggle_clear_min - vref_comp_off_v)
let clear_high = abs(toggle_clear_max - vref_comp_off_v)
let toggle_set_mv = (set_low + set_high + abs(set_low - set_high)) / 2 * 1000
let toggle_clear_mv = (clear_low + clear_high + abs(clear_low - clear_high)) / 2 * 1000
let comp_toggle_mv = (toggle_set_mv + toggle_clear_mv + abs(toggle_set_mv - toggle_clear_mv)) / 2
let comp_toggle_return_mv = (vref_after_toggle_v - source_vref) * 1000
echo "comp_toggle_mv = $&comp_toggle_mv"
echo "comp_toggle_return_mv = $&comp_toggle_return_mv"
if abs(comp_toggle_return_mv) > 0.2
  echo "macro: FAIL vref does not return after comp_off is cleared"
  let checks_failed = checks_failed + 1
end

echo macro: vdd_lv removed with sel_vref set
meas tran sel_vref_before_v find v(xdut.xmacro.sel_vref) at=189u
meas tran sel_after_lv_loss_v find v(xdut.xmacro.sel_vref) at=195u
meas tran sel_b_after_lv_loss_v find v(xdut.xmacro.sel_vref_b) at=195u
if sel_vref_before_v < rail - 0.05
  echo "macro: FAIL sel_vref is not set before vdd_lv is removed"
  let checks_failed = checks_failed + 1
end
if sel_after_lv_loss_v > 0.05
  echo "macro: FAIL sel_vref stays set without vdd_lv"
  let checks_failed = checks_failed + 1
else
  meas tran sel_release_s when v(xdut.xmacro.sel_vref)=$&half_rail fall=1 from=189u to=200u > /dev/null
  let sel_release_us = (sel_release_s - 190u) * 1e6
  echo "sel_release_us = $&sel_release_us"
end
if sel_b_after_lv_loss_v < rail - 0.05
  echo "macro: FAIL sel_vref_b does not return to vdd without vdd_lv"
  let checks_failed = checks_failed + 1
end

echo macro: select after vdd_lv returns and power-down
meas tran sel_ptat_restored_v find v(xdut.xmacro.sel_ptat) at=219u
meas tran sel_in_pd_v max sel_high from=225u to=235u
meas tran sel_b_in_pd_v min sel_b_low from=225u to=235u
if sel_ptat_restored_v < rail - 0.05
  echo "macro: FAIL sel_ptat is not set after vdd_lv returns"
  let checks_failed = checks_failed + 1
end
if sel_in_pd_v > 0.05
  echo "macro: FAIL a select is not low in power-down"
  let checks_failed = checks_failed + 1
end
if sel_b_in_pd_v < rail - 0.05
  echo "macro: FAIL an inverted select is not at vdd in power-down"
  let checks_failed = checks_failed + 1
end

* Report vref only when every check passed
echo "checks_failed = $&checks_failed"
if checks_failed = 0
  let vref_v = vref_enabled
  echo "vref_v = $&vref_v"
else
  echo "macro: vref is not reported because a check failed"
end
.endc

.end
