* model bench fixture: bgr_extract with Ib on and off, held at the core's bias

* supplies and the core's nodes, set per point
Vvdd vdd 0 dc {vdd} ac 1
Vvg vg 0 {vdd-1}
Vvcp vcp 0 {vdd-1.5}
Vq2 q2 0 0.65

* steering inputs through 1 kOhm
Vhigh high 0 {vdd}
Ron_high high on_high 1k
Roff_low 0 off_low 1k

* cells on q2, metered out of q2
Xon vdd 0 vg vcp q2_on on_high bgr_extract
Vmeter_on q2 q2_on 0
Xoff vdd 0 vg vcp q2_off off_low bgr_extract
Vmeter_off q2 q2_off 0

* current out of q2 of the running cell as a voltage, for .noise
Hnoise current_on 0 vmeter_on 1

* Start Newton near the running cells, as for the injector
.nodeset v(xon.n4)={vdd-0.5} v(xoff.n4)={vdd-0.5} v(xon.m)=0.7 v(xoff.m)=0.7 v(xon.h)=1.2
+ v(xoff.h)=1.2 v(xon.ib)=0.6 v(xoff.ib)={vdd} v(xon.d6)=0.6 v(xoff.d6)=0.6
