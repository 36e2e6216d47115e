* bgr_testreg, the serial test register's RTL run by Icarus inside ngspice (d_cosim)

* make netlist compiles rtl/bgr_testreg.sv and writes the compiled file's path for @VVP@.
* Each input crosses at half the 1.2 V rail with no unknown band: an input that passed through
* an unknown state on its edge would clock the RTL twice. The outputs drive the level shifters
* with 5 ns edges from vss to vdd_lv, the rail's value at the corner.
.subckt bgr_testreg vdd_lv vss rst_n tclk tdi tload sel_vbe sel_ptat sel_vref comp_off
ain [rst_n tclk tdi tload] [d_rst_n d_tclk d_tdi d_tload] testreg_in
aregister [d_rst_n d_tclk d_tdi d_tload] [d_sel_vbe d_sel_ptat d_sel_vref d_comp_off] null testreg_rtl
aout [d_sel_vbe d_sel_ptat d_sel_vref d_comp_off] [sel_vbe sel_ptat sel_vref comp_off] testreg_out
.model testreg_in adc_bridge in_low=0.6 in_high=0.6
.model testreg_rtl d_cosim simulation="ivlng" sim_args=["@VVP@"]
.model testreg_out dac_bridge out_low=0 out_high={vdd_lv} t_rise=5n t_fall=5n
.ends bgr_testreg
