* two substrate nets for the substrate tap tests
.subckt two_grounds vdd vss iovss
X0 vss vdd vdd vss npn13g2 nx=10
X1 vss vdd vdd iovss npn13g2 nx=10
.ends
