Bandgap supply rejection
.include cells/bgr_top.spice

* supplies with the ripple on vdd
Vvdd vdd 0 dc {vdd} ac 1
Vvdd_lv vdd_lv 0 {vdd_lv}

* enabled
Rpd 0 pd 1k

* trim code 100000
Vtrim_high trim_high 0 {vdd}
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

.options reltol=1e-5 vntol=1e-8 abstol=1e-12

* Start Newton near the running core
* With no guess, no stepping method and not the transient fallback found the operating point
* at slow_cold once Q1 to Q3 became 112 unit instances.
.nodeset v(xdut.vg)={vdd-1.1} v(vref)=1.2 v(xdut.xmacro.x)=0.75 v(xdut.xmacro.y)=0.75 v(xdut.xmacro.q2)=0.7 v(xdut.xmacro.vcp)={vdd-1.6}

.control
set num_threads=1
save v(vref) v(vdd) v(xdut.vg) v(xdut.xmacro.xstartup.s) v(xdut.xmacro.xstartup.k)

echo psrr: operating point
* Where Newton and source stepping fail, ngspice's transient fallback ramps the sources up over
* 5 us and runs to 20 us in 20 ns steps, as in the tc bench. Its default of 100 ns steps over
* 10 us without a ramp found no operating point at fast_hot, -40 C and 3.6 V.
optran 1 0 1 20n 20u 5u
op
let vref_dc_v = v(vref)
echo "vref_dc_v = $&vref_dc_v"
* An operating point of the core at rest is not the running macro: no figure
if vref_dc_v lt 1
  echo "psrr: the operating point is not the running core, vref is $&vref_dc_v V"
  quit 1
end

* Show the kicker off in the running core
let sense_headroom_v = v(vdd) - v(xdut.xmacro.xstartup.s)
let kick_v = v(xdut.xmacro.xstartup.k)
echo "sense_headroom_v = $&sense_headroom_v"
echo "kick_v = $&kick_v"

echo psrr: ac sweep on vdd
* Reset first, because an analysis that follows a ramped transient fallback in the same circuit
* runs with the sources at zero: the AC then linearises an unpowered macro (154 dB at 1 Hz).
* The sweep finds its own operating point from the reset circuit, by the same steps as above.
reset
ac dec 20 1 10meg

* Read the rejection and vg tracking
let rejection_db = -db(v(vref) / v(vdd))
let tracking_db = db(v(xdut.vg) / v(vdd))
meas ac psrr_dc_db find rejection_db at=1
meas ac psrr_10k_db find rejection_db at=10k
meas ac vg_track_db find tracking_db at=10k

* An unpowered macro passes vdd to vref through capacitance alone, rejection falling 20 dB/decade
if psrr_dc_db gt 120
  echo "psrr: $&psrr_dc_db dB at 1 Hz, the sweep did not linearise the running core"
  quit 1
end
.endc

.end
