** a cell with no devices
.subckt qg_case vdd vss iovdd iovss
*.PININFO vdd:B vss:B iovdd:B iovss:B
.ends
.end
