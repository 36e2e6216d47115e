* model bench fixture: bgr_core among its neighbours, Ia and Ib steered off

.param start_level=1 unit_v=0.02

* supplies
* A transient run sets start_level=0, so vdd ramps up from 0 V over 0.5 us.
Vvdd vdd 0 dc {vdd} ac 1 pwl(0 {vdd*start_level} 0.5u {vdd})
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

* trim code 100000 through 1 kOhm
Vhigh high 0 {vdd}
Rtrim5 high trim5 1k
Rtrim4 0 trim4 1k
Rtrim3 0 trim3 1k
Rtrim2 0 trim2 1k
Rtrim1 0 trim1 1k
Rtrim0 0 trim0 1k

* compensation steered off and the test multiplexer deselected, as the level shifters drive them
Rcomp_off high comp_off 1k
Rcomp_off_b 0 comp_off_b 1k
Rsel_vbe 0 sel_vbe 1k
Rsel_vbe_b high sel_vbe_b 1k
Rsel_ptat 0 sel_ptat 1k
Rsel_ptat_b high sel_ptat_b 1k
Rsel_vref 0 sel_vref 1k
Rsel_vref_b high sel_vref_b 1k

* loads
Cvref vref 0 5p
Catest atest 0 20p

* core and its neighbours, with the output leg metered into the ladder
Xcore vdd 0 vref vbe x y q2 vg vg vcp r2a_core r2b pd pd_b o1 nb bgr_core
Vladder r2a_core r2a 0
Xtrim r2a r2b 0 trim5 trim4 trim3 trim2 trim1 trim0 bgr_trim
Xstartup vdd 0 vg vcp pd pd_b o1 nb bgr_startup
Xinject vdd 0 vg vcp x comp_off comp_off_b bgr_inject
Xextract vdd 0 vg vcp q2 comp_off_b bgr_extract
Xtestmux vdd 0 vg vcp vref vbe atest sel_vbe sel_vbe_b sel_ptat sel_ptat_b sel_vref sel_vref_b bgr_testmux

* rppd units of the divider and the ladder, unit_v across each
Vunit unit 0 {unit_v}
Xunit_divider unit unit_divider 0 rppd w=1u l=50u
Vunit_divider unit_divider 0 0
Xunit_ladder unit unit_ladder 0 rppd w=1u l=2.1u
Vunit_ladder unit_ladder 0 0
