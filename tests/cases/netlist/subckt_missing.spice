** another cell only
.subckt qg_string2 vdd vss iovdd iovss
*.PININFO vdd:B vss:B iovdd:B iovss:B
XQS1_1 n1 vdd vdd vss npn13G2 Nx=10
XQS2_1 vss n1 n1 vss npn13G2 Nx=10
.ends
.end
