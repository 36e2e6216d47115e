* hand-written netlist for the tc seed tests: dummies with open bases among active units
.subckt core vdd vss x q2
X1 x x vss vss npn13g2 nx=1 selft=0
X2 q2 q2 vss vss npn13g2 nx=1 selft=0
X3 vss well_1 vss vss npn13g2 nx=1 selft=0
X4 vss well_2 vss vss npn13g2
+ nx=1 selft=0
Cw1 well_1 vss 1e-16
Cw2 well_2 well_1 1e-18
* a base that a resistor also touches is not open
X5 vss b5 vss vss npn13g2 nx=1 selft=0
R5 b5 vss 1meg
.ends core
.subckt other a b
* the same net name in another subcircuit, touched by a resistor
R1 a well_1 1k
X1 a well_1 b b npn13g2 nx=1 selft=0
.ends other
