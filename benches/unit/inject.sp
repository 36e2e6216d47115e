bgr_inject hot-end current over temperature
.options reltol=1e-5 vntol=1e-8 abstol=1e-12

* Supply the cell
vsupply vdd 0 {vdd}

* Bias vg from a unit diode on a PTAT sink
xbias vg vg vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
bbias vg 0 i=5u*(temper+273.15)/300.15

* Drive vcp through 10 kOhm
vcascode vcp_src 0 {vdd-1.45}
rcascode vcp_src vcp 10k

* Drive comp_off through 1 kOhm
von on_src 0 0
ron on_src comp_on 1k
voff off_src 0 {vdd}
roff off_src comp_off 1k
ron_b off_src comp_on_b 1k
roff_b on_src comp_off_b 1k

* Stand in for Q1 with its PTAT current
xq1 x x 0 0 npn13G2 Nx=1 selft=0
bq1 vdd x i=5u*(temper+273.15)/300.15
xq1off x_off x_off 0 0 npn13G2 Nx=1 selft=0
bq1off vdd x_off i=5u*(temper+273.15)/300.15

* Meter Ia into each Q1
vmeter x_cell x 0
vmeter_off x_cell_off x_off 0
xdut vdd 0 vg vcp x_cell comp_on comp_on_b bgr_inject
xdut_off vdd 0 vg vcp x_cell_off comp_off comp_off_b bgr_inject

.control
save i(vmeter) i(vmeter_off)
echo inject: DC sweep from -40 C to 125 C
dc temp -40 125 1
let ia_na = i(vmeter) * 1e9
let ia_off_na = i(vmeter_off) * 1e9

echo inject: Ia with comp_off low
meas dc ia_m40_na find ia_na at=-40
meas dc ia_27_na find ia_na at=27
meas dc ia_125_na find ia_na at=125
meas dc knee_c when ia_na=5 rise=1

echo inject: Ia with comp_off high
meas dc ia_off_125_na find ia_off_na at=125
.endc
.end
