** two parallel groups, 5 diodes from n1 to vss and then 3 from vdd to n1
.subckt qg_case vdd vss iovdd iovss
*.PININFO vdd:B vss:B iovdd:B iovss:B
XQB1 vss n1 n1 vss npn13G2 Nx=10
XQB2 vss n1 n1 vss npn13G2 Nx=10
XQB3 vss n1 n1 vss npn13G2 Nx=10
XQB4 vss n1 n1 vss npn13G2 Nx=10
XQB5 vss n1 n1 vss npn13G2 Nx=10
XQA1 n1 vdd vdd vss npn13G2 Nx=10
XQA2 n1 vdd vdd vss npn13G2 Nx=10
XQA3 n1 vdd vdd vss npn13G2 Nx=10
.ends
.end
