* ladder with a line that is no device of the string
.subckt llcds vdd vss
xq1_1 n1 vdd e1 vss npn13G2 Nx=10
xq2_1 n2 n1 e2 vss npn13G2 Nx=10
stage three n3 n2 e3
xq4_1 vss n3 vss vss npn13G2 Nx=10
rbias1 vdd e1 {rbias}
rbias2 e1 e2 {rbias}
rbias3 e2 e3 {rbias}
xqr1 vdd vss vss vss npn13G2v Nx=8 El=5
.ends llcds
