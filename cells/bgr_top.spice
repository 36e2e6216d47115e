* bgr_top, bandgap reference macro

* macro with the op-amp output apart from the mirror gate line
* The loop testbench breaks the core loop between vgo and vg with a Tian probe,
* so the leaves are joined here and bgr_analog and bgr_top tie the two nets together.
.subckt bgr_macro vdd vss vdd_lv pd trim5 trim4 trim3 trim2 trim1 trim0 vref atest
+ lv_sel_vbe lv_sel_ptat lv_sel_vref lv_comp_off vg vgo

* core and its helpers
Xcore vdd vss vref vbe x y q2 vg vgo vcp r2a r2b pd pd_b o1 nb bgr_core
Xstartup vdd vss vg vcp pd pd_b o1 nb bgr_startup
Xinject vdd vss vg vcp x comp_off comp_off_b bgr_inject
Xextract vdd vss vg vcp q2 comp_off_b bgr_extract
Xtrim r2a r2b vss trim5 trim4 trim3 trim2 trim1 trim0 bgr_trim

* test access
Xlvok vdd vss vdd_lv vg pd lsoff bgr_lvok
Xls_vbe vdd vdd_lv vss lv_sel_vbe sel_vbe sel_vbe_b lsoff bgr_ls
Xls_ptat vdd vdd_lv vss lv_sel_ptat sel_ptat sel_ptat_b lsoff bgr_ls
Xls_vref vdd vdd_lv vss lv_sel_vref sel_vref sel_vref_b lsoff bgr_ls
Xls_comp vdd vdd_lv vss lv_comp_off comp_off comp_off_b lsoff bgr_ls
Xtestmux vdd vss vg vcp vref vbe atest sel_vbe sel_vbe_b sel_ptat sel_ptat_b sel_vref
+ sel_vref_b bgr_testmux
.ends bgr_macro

* analog macro with the level shifters' 1.2 V inputs as pins
* The analog benches drive these inputs low through 1 kOhm, as the register does in reset.
.subckt bgr_analog vdd vss vdd_lv pd trim5 trim4 trim3 trim2 trim1 trim0 vref atest
+ lv_sel_vbe lv_sel_ptat lv_sel_vref lv_comp_off
Xmacro vdd vss vdd_lv pd trim5 trim4 trim3 trim2 trim1 trim0 vref atest
+ lv_sel_vbe lv_sel_ptat lv_sel_vref lv_comp_off vg vg bgr_macro
.ends bgr_analog

* macro pins, with the serial test register on the 1.2 V rail
.subckt bgr_top vdd vss vdd_lv pd trim5 trim4 trim3 trim2 trim1 trim0 vref atest
+ tclk tdi tload rst_n
Xreg vdd_lv vss rst_n tclk tdi tload lv_sel_vbe lv_sel_ptat lv_sel_vref lv_comp_off bgr_testreg
Xmacro vdd vss vdd_lv pd trim5 trim4 trim3 trim2 trim1 trim0 vref atest
+ lv_sel_vbe lv_sel_ptat lv_sel_vref lv_comp_off vg vg bgr_macro
.ends bgr_top
