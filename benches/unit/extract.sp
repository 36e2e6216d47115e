bgr_extract cold-end current over temperature
.options reltol=1e-5 vntol=1e-8 abstol=1e-12

* Supply the cell
vsupply vdd 0 {vdd}

* Bias vg from a unit diode on a PTAT sink
xbias vg vg vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
bbias vg 0 i=5u*(temper+273.15)/300.15

* Drive vcp through 10 kOhm
vcascode vcp_src 0 {vdd-1.45}
rcascode vcp_src vcp 10k

* Drive comp_off_b through 1 kOhm
von on_src 0 {vdd}
ron on_src comp_on_b 1k
voff off_src 0 0
roff off_src comp_off_b 1k

* Stand in for Q2 with eight units at its current density, 96 units on the PTAT current
xq2a q2 q2 0 0 npn13G2 Nx=1 selft=0
xq2b q2 q2 0 0 npn13G2 Nx=1 selft=0
xq2c q2 q2 0 0 npn13G2 Nx=1 selft=0
xq2d q2 q2 0 0 npn13G2 Nx=1 selft=0
xq2e q2 q2 0 0 npn13G2 Nx=1 selft=0
xq2f q2 q2 0 0 npn13G2 Nx=1 selft=0
xq2g q2 q2 0 0 npn13G2 Nx=1 selft=0
xq2h q2 q2 0 0 npn13G2 Nx=1 selft=0
bq2 vdd q2 i=5u/12*(temper+273.15)/300.15

* Repeat the stand-in for the disabled copy
xq2a_off q2_off q2_off 0 0 npn13G2 Nx=1 selft=0
xq2b_off q2_off q2_off 0 0 npn13G2 Nx=1 selft=0
xq2c_off q2_off q2_off 0 0 npn13G2 Nx=1 selft=0
xq2d_off q2_off q2_off 0 0 npn13G2 Nx=1 selft=0
xq2e_off q2_off q2_off 0 0 npn13G2 Nx=1 selft=0
xq2f_off q2_off q2_off 0 0 npn13G2 Nx=1 selft=0
xq2g_off q2_off q2_off 0 0 npn13G2 Nx=1 selft=0
xq2h_off q2_off q2_off 0 0 npn13G2 Nx=1 selft=0
bq2off vdd q2_off i=5u/12*(temper+273.15)/300.15

* Meter Ib out of each Q2
vmeter q2 q2_cell 0
vmeter_off q2_off q2_cell_off 0
xdut vdd 0 vg vcp q2_cell comp_on_b bgr_extract
xdut_off vdd 0 vg vcp q2_cell_off comp_off_b bgr_extract

.control
save i(vmeter) i(vmeter_off)
echo extract: DC sweep from -40 C to 125 C
dc temp -40 125 1
let ib_na = i(vmeter) * 1e9
let ib_off_na = i(vmeter_off) * 1e9

echo extract: Ib with comp_off low
meas dc ib_m40_na find ib_na at=-40
meas dc ib_27_na find ib_na at=27
meas dc ib_125_na find ib_na at=125
meas dc knee_c when ib_na=5 fall=1

echo extract: Ib with comp_off high
meas dc ib_off_m40_na find ib_off_na at=-40
.endc
.end
