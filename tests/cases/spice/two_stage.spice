* two-stage string for the substrate tap tests
.subckt two_stage vdd vss
X0 n1 vdd vdd vss npn13g2 nx=10
X1 n1 vdd vdd vss npn13g2
+ nx=10
X2 vss n1 n1 vss npn13g2 nx=10
R1 n1 vss 1k
.ends

.subckt resistor_only a b
R1 a b 1k
.ends
