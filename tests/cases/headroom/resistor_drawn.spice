* an npn13G2 with the kit's rhigh and rppd, which hold no junction to judge
.subckt qg_string4 vdd vss iovdd iovss
x1 vdd vss vss vss npn13G2 Nx=10
xr1 vdd n1 vss rhigh w=0.5u l=10u
xr2 n1 vss vss rppd w=0.5u l=10u
.ends
