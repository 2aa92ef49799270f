** a diode with no Nx
.subckt qg_case vdd vss iovdd iovss
*.PININFO vdd:B vss:B iovdd:B iovss:B
XQ1 vss vdd vdd vss npn13G2 Nx=10
XQ2 vss vdd vdd vss npn13G2
.ends
.end
