* model bench fixture: bgr_inject with Ia on and off, held at the core's bias

* supplies and the core's nodes, set per point
Vvdd vdd 0 dc {vdd} ac 1
Vvg vg 0 {vdd-1}
Vvcp vcp 0 {vdd-1.5}
Vx x 0 0.7

* steering inputs through 1 kOhm
Vhigh high 0 {vdd}
Ron_low 0 on_low 1k
Ron_high high on_high 1k
Roff_low 0 off_low 1k
Roff_high high off_high 1k

* cells into x, metered
Xon vdd 0 vg vcp x_on on_low on_high bgr_inject
Vmeter_on x_on x 0
Xoff vdd 0 vg vcp x_off off_high off_low bgr_inject
Vmeter_off x_off x 0

* current into x of the running cell as a voltage, for .noise
Hnoise current_on 0 vmeter_on 1

* Start Newton near the running cells
* Without a guess the operating point failed at -40 C and 0 C in a mismatch sample, where Qa
* carries almost no current.
.nodeset v(xon.n)=0.4 v(xoff.n)=0.4 v(xon.n2)={vdd-0.5} v(xoff.n2)={vdd-0.5} v(xon.d)={vdd-0.45}
+ v(xoff.d)={vdd-0.45} v(xon.cq)=1.2 v(xoff.cq)=1.2 v(xon.ia)=0.6
