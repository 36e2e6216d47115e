Bandgap op-amp loop gain
.include cells/bgr_top.spice

* supplies
Vvdd vdd 0 {vdd}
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

* Tian probe between the op-amp output and the mirror gate line
* The 0 V source closes the loop for the operating point, and each AC run excites one of the two.
Vprobe vg vgo dc 0 ac 0
Iprobe 0 vg dc 0 ac 0

Xdut vdd 0 vdd_lv pd trim5 trim4 trim3 trim2 trim1 trim0 vref atest
+ lv_sel_vbe lv_sel_ptat lv_sel_vref lv_comp_off vg vgo bgr_macro

.options reltol=1e-5 vntol=1e-8 abstol=1e-12

* Start Newton near the running core
* With no guess, no stepping method and not the transient fallback found the operating point
* at slow_cold once Q1 to Q3 became 112 unit instances.
.nodeset v(vg)={vdd-1.1} v(vgo)={vdd-1.1} v(vref)=1.2 v(xdut.x)=0.75 v(xdut.y)=0.75 v(xdut.q2)=0.7 v(xdut.vcp)={vdd-1.6} v(xdut.o1)={vdd-1.1}

.control
set num_threads=1
save v(vref) v(vg) v(vgo) i(vprobe)

echo loop: operating point
op
let vref_dc_v = v(vref)
echo "vref_dc_v = $&vref_dc_v"

echo loop: ac run with voltage injection
* Solve each operating point afresh. Started from the last solution, source stepping failed
* and the transient fallback left a different operating point.
reset
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 1 100meg

echo loop: ac run with current injection
reset
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1 100meg

* Combine the two runs into the loop gain
* Middlebrook's double injection as given in "Striving for Small-Signal Stability" (Tian et al.,
* IEEE Circuits and Devices Magazine, 2001): T = (Tv Ti - 1) / (Tv + Ti + 2), with
* Tv = -v(vgo)/v(vg) under voltage injection and Ti = -i(vgo to vg)/i(into vg load) under current injection.
let voltage_return = -ac1.v(vgo) / ac1.v(vg)
let current_forward = -ac2.i(vprobe)
let current_return = -current_forward / (current_forward + 1)
let loop_gain = (voltage_return * current_return - 1) / (voltage_return + current_return + 2)
let loop_gain_mag = mag(loop_gain)
let loop_phase_deg = cph(loop_gain) * 180 / pi

* Check the sign and the gain at low frequency
* A positive loop or one without gain has no margin, so no figure is printed for it.
meas ac loop_gain_lf_db find vdb(loop_gain) at=1
meas ac loop_phase_lf_deg find loop_phase_deg at=1
echo "loop_gain_lf_db = $&loop_gain_lf_db"
if abs(loop_phase_lf_deg) gt 45
  echo "loop: the feedback is positive at 1 Hz, no margin printed"
else
  if loop_gain_lf_db le 0
    echo "loop: the gain is below 0 dB at 1 Hz, no margin printed"
  else
    * Read the crossover and the margin
    meas ac ugf_hz when loop_gain_mag=1 fall=1
    meas ac phase_ugf_deg find loop_phase_deg at=ugf_hz
    let ugf_khz = ugf_hz / 1e3
    let pm_deg = 180 + phase_ugf_deg
    echo "ugf_khz = $&ugf_khz"
    echo "pm_deg = $&pm_deg"
  end
end
.endc

.end
