* a cell with no junction, only an extracted capacitor and a resistor
.subckt qg_string4 vdd vss iovdd iovss
Cw0 vdd vss 1e-15
R1 vdd vss 1e9
.ends
