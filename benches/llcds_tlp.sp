llcds tlp bench
* A 1.33 A rectangular pulse, 100 ns at half height with 2 ns edges, in direction dir, from a
* current source with a 1 kOhm Norton resistance, into the unpowered string with ideal wires.
* Only a simulation of the pulse, with no robustness claimed. src/study.tcl adds the corner, the
* netlist and the bias resistance rbias before .end.

.param dir=1
.param ipulse=1.33
.option method=gear

* pulse source and its Norton resistance
ipulse 0 vdd pulse(0 {dir*ipulse} 1n 2n 2n 98n 400n)
rnorton vdd 0 1k

* string, unpowered
xdut vdd 0 llcds

* voltage in the pulse's own direction
bacross across 0 v={dir} * v(vdd)

.control
tran 0.1n 130n
meas tran peak max v(across)
let vpeak = peak
echo "vpeak_v = $&vpeak"
.endc

.end
