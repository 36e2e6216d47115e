Bandgap output noise
.include cells/bgr_top.spice

* supplies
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

echo noise: spectrum at vref from 10 Hz to 100 kHz
noise v(vref) vvdd dec 20 10 100k

* Read the density at both band edges
setplot noise1
let last = length(onoise_spectrum) - 1
let density_10hz_nv = onoise_spectrum[0] * 1e9
let density_100khz_nv = onoise_spectrum[last] * 1e9
echo "density_10hz_nv = $&density_10hz_nv"
echo "density_100khz_nv = $&density_100khz_nv"

* Integrate over the band
setplot noise2
let vn_uvrms = onoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
.endc

.end
