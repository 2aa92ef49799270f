* an npn13G2 with three pins, its substrate left off
.subckt qg_string4 vdd vss iovdd iovss
x1 vdd vss vss vss npn13G2 Nx=10
x2 vdd vss vss npn13G2 Nx=10
.ends
