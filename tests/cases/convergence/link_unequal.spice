* sweep case: the link has one QR fewer than QF
.subckt qg_vsslink vdd vss iovdd iovss
XQF1 iovss vss vss vss npn13G2 Nx=10
XQF2 iovss vss vss vss npn13G2 Nx=10
XQR1 vss iovss iovss vss npn13G2 Nx=10
.ends
