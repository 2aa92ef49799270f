llcds clamp voltage bench
* The unpowered string with ideal wires and a current source into vdd. src/study.tcl adds the corner,
* the netlist, the bias resistance rbias and a .control block that sets every bias resistor in turn
* and sweeps the source from 0 to 100 mA into vdd (direction 1) or out of it (direction -1), because
* an operating point at the full current alone does not always converge.

iforce 0 vdd 0

* Gives vdd a path at zero current, where the operating point otherwise fails for some mappings at
* slow_25; it takes about 3 uA of the 100 mA.
rshunt vdd 0 1meg

xdut vdd 0 llcds

.end
