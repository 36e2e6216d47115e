Bandgap start-up from the dead core, supply up and enabled
.include cells/bgr_top.spice

* supplies at their final value, enabled throughout
Vvdd vdd 0 {vdd}
Vvdd_lv vdd_lv 0 {vdd_lv}
Rpd 0 pd 1k

* trim code 100000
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

* force the dead core and an idle kicker
* The operating point holds these nodes, and the transient (without uic) releases them at t=0.
* The mirror gates vg and vcp sit at vdd, o1 is low so the second stage holds vg up, and the
* core nodes, the sink gate nb and the sense mirror's r carry no current. The kicker's sense
* node s starts high and k low, as they were while the core ran, so the kicker must first find
* the dead core. With fewer nodes held, source stepping failed at single crossings of tt and the
* transient fallback found the running core, so these nodes of the dead state are given too.
.ic v(xdut.vg)={vdd} v(xdut.xmacro.vcp)={vdd} v(xdut.xmacro.o1)=0
+ v(vref)=0 v(xdut.xmacro.x)=0 v(xdut.xmacro.y)=0 v(xdut.xmacro.q2)=0 v(xdut.xmacro.nb)=0
+ v(xdut.xmacro.xstartup.s)={vdd} v(xdut.xmacro.xstartup.k)=0 v(xdut.xmacro.xstartup.r)=0
+ v(xdut.xmacro.xstartup.k1)=0 v(xdut.xmacro.xstartup.w)={vdd}
+ v(xdut.xmacro.xcore.ncas)=0 v(xdut.xmacro.xcore.fa)=0 v(xdut.xmacro.xcore.fb)=0

.options method=gear reltol=1e-4 abstol=1e-12

.control
set num_threads=1
save v(vref) v(vdd) v(xdut.vg) v(xdut.xmacro.o1)

echo dead: transient from the forced dead core
tran 10n 40u 0 20n

* Check that the run started from the dead core
let vref_start = v(vref)[0]
let vg_start = v(xdut.vg)[0]
let o1_start = v(xdut.xmacro.o1)[0]
let vdd_start = v(vdd)[0]
echo "dead: at t=0 VREF $&vref_start V, vg $&vg_start V, o1 $&o1_start V"
if vref_start > 0.1
  echo "dead: the operating point left the dead core (VREF above 0.1 V at t=0)"
  quit 1
end
if vg_start < vdd_start - 0.1
  echo "dead: the operating point left the dead core (vg below vdd at t=0)"
  quit 1
end

* Check that the core has left the dead state
meas tran dead_vref_v find v(vref) at=40u
if dead_vref_v < 1
  echo "dead: VREF is still below 1 V at 40 us"
  quit 1
end

* Time the last entry into the 0.1% band
* Helper measures go to /dev/null, because every printed name = value line is taken as a figure.
let band = abs(v(vref) - dead_vref_v) - 1e-3 * dead_vref_v
meas tran enter_s when band=0 fall=last > /dev/null
let dead_settle_us = enter_s * 1e6
echo "dead_settle_us = $&dead_settle_us"

* Peak of VREF after the release
meas tran dead_peak_v max v(vref) from=0 to=40u
.endc

.end
