* Wiring stand-in of qg_string4 and qg_vsslink: ideal wires at every res corner, for the sweep's short tests
* The wires are 1 mOhm rather than 0, because ngspice raises a zero resistor to 1e-12 Ohm, whose
* 1e12 S swamps the leakage current (M=16 at leaky_125 read 4.9e5 nA with 0 and 1.1e3 nA with 1 mOhm).
.lib typ
.param wire_forward=1m wire_reverse=1m
.endl typ

.lib wcs
.param wire_forward=1m wire_reverse=1m
.endl wcs

.lib bcs
.param wire_forward=1m wire_reverse=1m
.endl bcs
