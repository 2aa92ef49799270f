qg_vsslink tlp case that instances a missing subcircuit
* The sweep's test adds the corner, the netlist and the wiring before .end; ngspice must stop on xmissing.

.param dir=1
rwire pad vss {wire_forward}
ipulse 0 pad pulse(0 {dir*1.33} 1n 2n 2n 8n 40n)
xdut 0 vss 0 0 qg_vsslink
xmissing pad 0 qg_no_such_cell

.control
tran 0.1n 5n
meas tran vpeak_v max v(pad)
.endc

.end
