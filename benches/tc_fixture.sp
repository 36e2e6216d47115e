* tc bench fixture

* trim code and compensation, set per run
.param bit_0=0 bit_1=0 bit_2=0 bit_3=0 bit_4=0 bit_5=0
.param comp_off=0 start_level=1

* supplies
* A transient run sets start_level=0, so vdd ramps up from 0 V over 0.5 us.
Vvdd vdd 0 dc {vdd} pwl(0 {vdd*start_level} 0.5u {vdd})
Vvdd_lv vdd_lv 0 {vdd_lv}

* static pins through 1 kOhm
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Vtrim5 trim5_drive 0 {bit_5*vdd}
Rtrim5 trim5_drive trim5 1k
Vtrim4 trim4_drive 0 {bit_4*vdd}
Rtrim4 trim4_drive trim4 1k
Vtrim3 trim3_drive 0 {bit_3*vdd}
Rtrim3 trim3_drive trim3 1k
Vtrim2 trim2_drive 0 {bit_2*vdd}
Rtrim2 trim2_drive trim2 1k
Vtrim1 trim1_drive 0 {bit_1*vdd}
Rtrim1 trim1_drive trim1 1k
Vtrim0 trim0_drive 0 {bit_0*vdd}
Rtrim0 trim0_drive trim0 1k
Vsel_vbe sel_vbe_drive 0 0
Rsel_vbe sel_vbe_drive lv_sel_vbe 1k
Vsel_ptat sel_ptat_drive 0 0
Rsel_ptat sel_ptat_drive lv_sel_ptat 1k
Vsel_vref sel_vref_drive 0 0
Rsel_vref sel_vref_drive lv_sel_vref 1k
Vcomp_off comp_off_drive 0 {comp_off*vdd_lv}
Rcomp_off comp_off_drive lv_comp_off 1k

* loads
Cvref vref 0 5p
Catest atest 0 20p

Xdut vdd 0 vdd_lv pd trim5 trim4 trim3 trim2 trim1 trim0 vref atest
+ lv_sel_vbe lv_sel_ptat lv_sel_vref lv_comp_off bgr_analog

