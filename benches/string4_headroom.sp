qg_string4 headroom bench
* Every junction's reverse voltage at the corner's rails, from one operating point: vdd at the
* corner's rail (1.32 V at leaky_125) and iovdd at its vddio, with vss and iovss on ground.
* src/headroom.tcl adds the corner, the extracted cell and a second .control block that prints
* each net's voltage before .end, and judges the voltages against its breakdown table.

vvdd vdd 0 {vdd}
viovdd iovdd 0 {vddio}
xdut vdd 0 iovdd 0 qg_string4

.control
op
.endc

.end
