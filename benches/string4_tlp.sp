qg_string4 tlp bench
* A 1.33 A rectangular pulse, 100 ns at half height with 2 ns edges, in direction dir, from a
* current source with a 1 kOhm Norton resistance (2 kV HBM through 1.5 kOhm). This is only a
* simulation of the pulse and claims no robustness. benches/bench.tcl adds the corner, the
* extracted cell and the wiring's series resistance before .end.
* benches/compare.tcl also runs this deck on the kit's sg13g2_IOPadVdd, with iovss held at vss.

.param dir=1
.param ipulse=1.33

* Gear integration, because trapezoidal steps stop with 'timestep too small' on the pulse's first
* edge at 125 C for some sizes (tests/convergence.test); both give the same peak within 0.01%.
.option method=gear
.param wire={dir > 0 ? wire_forward : wire_reverse}

* pulse source and its Norton resistance
ipulse 0 pad pulse(0 {dir*ipulse} 1n 2n 2n 98n 400n)
rnorton pad 0 1k

* cell, unpowered, through its wiring
rwire pad vdd {wire}
xdut vdd 0 0 0 qg_string4

* voltage in the pulse's own direction
bacross across 0 v={dir} * v(pad)

.control
tran 0.1n 130n
meas tran peak max v(across)
let vpeak = peak
echo "vpeak_v = $&vpeak"
.endc

.end
