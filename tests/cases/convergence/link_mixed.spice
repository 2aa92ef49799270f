* sweep case: a string stage beside the link's diodes
.subckt qg_vsslink vdd vss iovdd iovss
XQF1 iovss vss vss vss npn13G2 Nx=10
XQR1 vss iovss iovss vss npn13G2 Nx=10
XQS1_1 vss vdd vdd vss npn13G2 Nx=10
.ends
