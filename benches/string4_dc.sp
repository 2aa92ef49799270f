qg_string4 dc bench
* The leakage instance sits at the corner's rails. The clamp instance takes 100 mA forced across
* vdd and vss in direction dir (1: into vdd, -1: into vss). benches/bench.tcl adds the corner, the
* extracted cell and the wiring's series resistance (wire_forward, wire_reverse) before .end.
* benches/compare.tcl also runs this deck on the kit's sg13g2_IOPadVdd, with iovss held at vss.

.param dir=1
.param iforce=0.1
.param wire={dir > 0 ? wire_forward : wire_reverse}

* leakage at the rails
vvdd vdd_pad 0 {vdd}
viovdd iovdd 0 {vddio}
rwire_leak vdd_pad vdd {wire_forward}
xleak vdd 0 iovdd 0 qg_string4

* clamp voltage at the forced current
iforce 0 clamp_pad {dir*iforce}
rwire_clamp clamp_pad clamp_vdd {wire}
viovdd_clamp clamp_iovdd 0 {vddio}
xclamp clamp_vdd 0 clamp_iovdd 0 qg_string4

.control
op
let leak = -(i(vvdd) + i(viovdd)) * 1e9
echo "leak_na = $&leak"
let clamp = abs(v(clamp_pad))
echo "vclamp_v = $&clamp"
.endc

.end
