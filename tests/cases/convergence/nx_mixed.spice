* sweep case: one device of the string has Nx=2
.subckt qg_string4 vdd vss iovdd iovss
XQS1_1 n1 vdd vdd vss npn13G2 Nx=10
XQS1_2 n1 vdd vdd vss npn13G2 Nx=2
XQS2_1 vss n1 n1 vss npn13G2 Nx=10
XQS2_2 vss n1 n1 vss npn13G2 Nx=10
XQR1 vdd vss vss vss npn13G2v Nx=8 El=5
.ends
