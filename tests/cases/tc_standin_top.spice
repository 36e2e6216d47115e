* tc stand-in top level

* A diode-connected npn13G2 fed from vdd through rppd, with a binary rppd ladder above it in
* place of the trim, so VREF falls as the code rises and follows VBE over temperature.
.subckt bgr_analog vdd vss vdd_lv pd trim5 trim4 trim3 trim2 trim1 trim0 vref atest
+ lv_sel_vbe lv_sel_ptat lv_sel_vref lv_comp_off

* feed resistor, 210 kOhm
XRfeed vdd vref vss rppd w=1u l=812.3u b=0 m=1

* fixed part of R2, 30 kOhm
XRfixed vref tap6 vss rppd w=1u l=115.8u b=0 m=1

* ladder segments of 1 to 32 units of 587 Ohm, each shorted by its switch
XR5 tap6 tap5 vss rppd w=1u l=72.41u b=0 m=1
XM5 tap6 trim5 tap5 vss sg13_hv_nmos w=20u l=0.45u ng=1 m=1
XR4 tap5 tap4 vss rppd w=1u l=36.07u b=0 m=1
XM4 tap5 trim4 tap4 vss sg13_hv_nmos w=20u l=0.45u ng=1 m=1
XR3 tap4 tap3 vss rppd w=1u l=17.90u b=0 m=1
XM3 tap4 trim3 tap3 vss sg13_hv_nmos w=20u l=0.45u ng=1 m=1
XR2 tap3 tap2 vss rppd w=1u l=8.81u b=0 m=1
XM2 tap3 trim2 tap2 vss sg13_hv_nmos w=20u l=0.45u ng=1 m=1
XR1 tap2 tap1 vss rppd w=1u l=4.27u b=0 m=1
XM1 tap2 trim1 tap1 vss sg13_hv_nmos w=20u l=0.45u ng=1 m=1
XR0 tap1 tap0 vss rppd w=1u l=2u b=0 m=1
XM0 tap1 trim0 tap0 vss sg13_hv_nmos w=20u l=0.45u ng=1 m=1

* diode, without self-heating as in the macro
XQ1 tap0 tap0 vss vss npn13G2 Nx=1 selft=0

* extra load while lv_comp_off is high, so the second sweep differs
XRoff vref off_drain vss rppd w=1u l=387u b=0 m=1
XMoff off_drain lv_comp_off vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1

* unused pins
Rvdd_lv vdd_lv vss 1G
Rpd pd vss 1G
Ratest atest vss 1G
Rsel_vbe lv_sel_vbe vss 1G
Rsel_ptat lv_sel_ptat vss 1G
Rsel_vref lv_sel_vref vss 1G
.ends
