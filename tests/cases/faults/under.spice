** one parallel group of 81 diodes with Nx=10: 8 emitters are 0.988% of 810
.subckt qg_case vdd vss iovdd iovss
*.PININFO vdd:B vss:B iovdd:B iovss:B
XQ1 vss vdd vdd vss npn13G2 Nx=10
XQ2 vss vdd vdd vss npn13G2 Nx=10
XQ3 vss vdd vdd vss npn13G2 Nx=10
XQ4 vss vdd vdd vss npn13G2 Nx=10
XQ5 vss vdd vdd vss npn13G2 Nx=10
XQ6 vss vdd vdd vss npn13G2 Nx=10
XQ7 vss vdd vdd vss npn13G2 Nx=10
XQ8 vss vdd vdd vss npn13G2 Nx=10
XQ9 vss vdd vdd vss npn13G2 Nx=10
XQ10 vss vdd vdd vss npn13G2 Nx=10
XQ11 vss vdd vdd vss npn13G2 Nx=10
XQ12 vss vdd vdd vss npn13G2 Nx=10
XQ13 vss vdd vdd vss npn13G2 Nx=10
XQ14 vss vdd vdd vss npn13G2 Nx=10
XQ15 vss vdd vdd vss npn13G2 Nx=10
XQ16 vss vdd vdd vss npn13G2 Nx=10
XQ17 vss vdd vdd vss npn13G2 Nx=10
XQ18 vss vdd vdd vss npn13G2 Nx=10
XQ19 vss vdd vdd vss npn13G2 Nx=10
XQ20 vss vdd vdd vss npn13G2 Nx=10
XQ21 vss vdd vdd vss npn13G2 Nx=10
XQ22 vss vdd vdd vss npn13G2 Nx=10
XQ23 vss vdd vdd vss npn13G2 Nx=10
XQ24 vss vdd vdd vss npn13G2 Nx=10
XQ25 vss vdd vdd vss npn13G2 Nx=10
XQ26 vss vdd vdd vss npn13G2 Nx=10
XQ27 vss vdd vdd vss npn13G2 Nx=10
XQ28 vss vdd vdd vss npn13G2 Nx=10
XQ29 vss vdd vdd vss npn13G2 Nx=10
XQ30 vss vdd vdd vss npn13G2 Nx=10
XQ31 vss vdd vdd vss npn13G2 Nx=10
XQ32 vss vdd vdd vss npn13G2 Nx=10
XQ33 vss vdd vdd vss npn13G2 Nx=10
XQ34 vss vdd vdd vss npn13G2 Nx=10
XQ35 vss vdd vdd vss npn13G2 Nx=10
XQ36 vss vdd vdd vss npn13G2 Nx=10
XQ37 vss vdd vdd vss npn13G2 Nx=10
XQ38 vss vdd vdd vss npn13G2 Nx=10
XQ39 vss vdd vdd vss npn13G2 Nx=10
XQ40 vss vdd vdd vss npn13G2 Nx=10
XQ41 vss vdd vdd vss npn13G2 Nx=10
XQ42 vss vdd vdd vss npn13G2 Nx=10
XQ43 vss vdd vdd vss npn13G2 Nx=10
XQ44 vss vdd vdd vss npn13G2 Nx=10
XQ45 vss vdd vdd vss npn13G2 Nx=10
XQ46 vss vdd vdd vss npn13G2 Nx=10
XQ47 vss vdd vdd vss npn13G2 Nx=10
XQ48 vss vdd vdd vss npn13G2 Nx=10
XQ49 vss vdd vdd vss npn13G2 Nx=10
XQ50 vss vdd vdd vss npn13G2 Nx=10
XQ51 vss vdd vdd vss npn13G2 Nx=10
XQ52 vss vdd vdd vss npn13G2 Nx=10
XQ53 vss vdd vdd vss npn13G2 Nx=10
XQ54 vss vdd vdd vss npn13G2 Nx=10
XQ55 vss vdd vdd vss npn13G2 Nx=10
XQ56 vss vdd vdd vss npn13G2 Nx=10
XQ57 vss vdd vdd vss npn13G2 Nx=10
XQ58 vss vdd vdd vss npn13G2 Nx=10
XQ59 vss vdd vdd vss npn13G2 Nx=10
XQ60 vss vdd vdd vss npn13G2 Nx=10
XQ61 vss vdd vdd vss npn13G2 Nx=10
XQ62 vss vdd vdd vss npn13G2 Nx=10
XQ63 vss vdd vdd vss npn13G2 Nx=10
XQ64 vss vdd vdd vss npn13G2 Nx=10
XQ65 vss vdd vdd vss npn13G2 Nx=10
XQ66 vss vdd vdd vss npn13G2 Nx=10
XQ67 vss vdd vdd vss npn13G2 Nx=10
XQ68 vss vdd vdd vss npn13G2 Nx=10
XQ69 vss vdd vdd vss npn13G2 Nx=10
XQ70 vss vdd vdd vss npn13G2 Nx=10
XQ71 vss vdd vdd vss npn13G2 Nx=10
XQ72 vss vdd vdd vss npn13G2 Nx=10
XQ73 vss vdd vdd vss npn13G2 Nx=10
XQ74 vss vdd vdd vss npn13G2 Nx=10
XQ75 vss vdd vdd vss npn13G2 Nx=10
XQ76 vss vdd vdd vss npn13G2 Nx=10
XQ77 vss vdd vdd vss npn13G2 Nx=10
XQ78 vss vdd vdd vss npn13G2 Nx=10
XQ79 vss vdd vdd vss npn13G2 Nx=10
XQ80 vss vdd vdd vss npn13G2 Nx=10
XQ81 vss vdd vdd vss npn13G2 Nx=10
.ends
.end
