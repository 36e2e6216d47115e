Drawn bandgap core with its start-up cell and the trim ladder at code 100000
.include build/netlist/bgr_startup.spice
.include build/netlist/bgr_trim.spice

* supply ramp and enable
vsupply vdd 0 pwl(0 0 1u {vdd})
vpd pd_src 0 0
rpd pd_src pd 1k

* core with the op-amp output on the mirror gate line, no curvature cells
xcore vdd 0 vref vbe x y q2 vg vg vcp r2a r2b pd pd_b o1 nb bgr_core
xstartup vdd 0 vg vcp pd pd_b o1 nb bgr_startup

* ladder at code 100000
xtrim r2a r2b 0 trim5 0 0 0 0 0 bgr_trim
vtrim trim5_src 0 {vdd}
rtrim trim5_src trim5 1k
cload vref 0 5p

.control
set num_threads=1
save vref
* Power up from zero instead of solving an operating point, so the core must start itself
tran 10n 30u uic
meas tran vref_v find v(vref) at=30u
.endc
.end
