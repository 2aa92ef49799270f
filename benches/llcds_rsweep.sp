llcds R sweep bench
* The string at the rail {vdd} with ideal wires, one operating point for each bias resistance.
* src/rsweep.tcl adds the corner, the netlist with its substrate ammeter and a .control block that
* sets every bias resistor in turn and prints the supply current, the substrate current and each
* net's voltage at every point, before .end.

vvdd vdd 0 {vdd}
xdut vdd 0 llcds

.end
