qg_vsslink tlp bench
* A 1.33 A rectangular pulse, 100 ns at half height with 2 ns edges, from a current source with a
* 1 kOhm Norton resistance (2 kV HBM through 1.5 kOhm), across vss and iovss in direction dir
* (1: into vss, through QF and wire_forward; -1: into iovss, through QR and wire_reverse). This is
* only a simulation of the pulse and claims no robustness. benches/bench.tcl adds the corner, the
* extracted cell and the wiring's series resistance before .end.

.param dir=1
.param ipulse=1.33

* Gear integration as in the qg_string4 tlp bench, and reltol 1e-4, because with the default 1e-3
* M=11 at typ_125 dir=-1 stops with 'timestep too small' on the pulse's first edge
* (tests/convergence.test). Over M = 8 to 16 the two tolerances agree on the peak within 0.03%.
.option method=gear reltol=1e-4
.param wire={dir > 0 ? wire_forward : wire_reverse}

* pulse source and its Norton resistance
ipulse 0 pad pulse(0 {dir*ipulse} 1n 2n 2n 98n 400n)
rnorton pad 0 1k

* cell, unpowered, through its wiring
rwire pad vss {wire}
xdut 0 vss 0 0 qg_vsslink

* voltage in the pulse's own direction
bacross across 0 v={dir} * v(pad)

.control
tran 0.1n 130n
meas tran peak max v(across)
let vpeak = peak
echo "vpeak_v = $&vpeak"
.endc

.end
