* wires test case: a resistance extraction of two R1 units between y and q2, written for tests/test_wires.py
.subckt bgr_core vdd vss x y q2 vcp
X1 y__a vcp vdd vdd sg13_hv_pmos w=8u l=1u
X2 tail y__b fb tail sg13_hv_pmos w=36u l=4.5u
Rw1 y__a y__c 10
Rw2 y__c y__b 20
Rw3 y__c y__d 50
X3 y__d n1__a vss rppd l=7.2u w=1u
Rw4 n1__a n1__b 30
Rw5 n1__b n1__c 1e6
X4 n1__b q2__e vss rppd l=7.2u w=1u
Rw6 q2__e q2 70
X5 q2 q2 vss vss npn13g2 nx=1
X6 x__a vcp vdd vdd sg13_hv_pmos w=8u l=1u
X7 tail x__b fa tail sg13_hv_pmos w=36u l=4.5u
Rw7 x__a x 4
Rw8 x x__c 8
Rw9 x__c x__b 100
X8 x x vss vss npn13g2 nx=1
.ends bgr_core
