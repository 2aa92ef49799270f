* an npn13G2L, a model the breakdown table does not hold
.subckt qg_string4 vdd vss iovdd iovss
x1 vdd vss vss vss npn13G2 Nx=10
x2 vdd vss vss vss npn13G2L Nx=1
.ends
