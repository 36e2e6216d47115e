* hand-written: a few devices of bgr_core as Magic extracts them, for the noise groups
.subckt bgr_core vdd vss vref vbe x y q2 vg vgo vcp r2a r2b pd pd_b o1
X1 y net_1_0_n3_61 vss rppd l=7.2u w=1u
X2 net_1_0_n3_61 q2 vss rppd l=7.2u w=1u
X3 vref r2a vss rppd l=7.2u w=1u
X4 vss vss vss rppd l=50u w=1u
X5 x x vss vss npn13g2 nx=1 selft=0
X6 q2 q2 vss vss npn13g2 nx=1 selft=0
X7 tail x fa tail sg13_hv_pmos ad=6.84p pd=36.38u as=12.24p ps=72.68u w=36u l=4.5u pre_layout=0
X8 vdd vg m1 vdd sg13_hv_pmos ad=8.16p pd=48.68u as=8.16p ps=48.68u w=24u l=6u pre_layout=0
X9 vss pd x vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X10 cz net_2_0_n3_61 vss rppd l=50u w=0.5u
X11 net_2_0_n3_61 o1 vss rppd l=50u w=0.5u
X12 vgo cz cap_cmim l=30u w=30u
Rfloat0 net_0_44_n10_81 0 1e15
.ends
