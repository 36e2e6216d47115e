* Two blocks with every device kind, input of tests/test_mm_only.py

* block_a
.subckt block_a vdd vss out
XM1 out g vdd vdd sg13_hv_pmos w=24u l=6u ng=1 m=1
XM2 out g vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XQ1 out out vss vss npn13G2 nx=1 selft=0
XR1 out vss vss rppd w=1e-6 l=7.2e-6 m=1 b=0
XC1 out vss cap_cmim w=30.0e-6 l=30.0e-6 m=1
Cw1 out vss 20f m=1
.ends block_a

* block_b, drawn and extracted
.subckt block_b vdd vss out
X0 out g vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=8u l=1u
X1 out out vss vss npn13g2 selft=0
X2 out n_1 vss rppd l=50u w=0.5u
Rfloat0 n_1 0 1e15
.ends block_b
