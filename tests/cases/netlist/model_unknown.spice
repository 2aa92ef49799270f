** qg_string4 with a MOSFET in the string
.subckt qg_string4 vdd vss iovdd iovss
*.PININFO vdd:B vss:B iovdd:B iovss:B
XQS1_1 n1 vdd vdd vss npn13G2 Nx=10
XM1 n1 vdd vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XQS2_1 vss n1 n1 vss npn13G2 Nx=10
.ends
.end
