qg_vsslink dc bench
* The leakage instance holds vss at 0 V and iovss at the ground offset voff, v(iovss) - v(vss),
* with vdd and iovdd at the corner's rails. The clamp instance takes 100 mA forced across vss and
* iovss in direction dir (1: into vss and out of iovss, through QF; -1: into iovss, through QR).
* benches/bench.tcl adds the corner, the extracted cell and the wiring's series resistance
* (wire_forward, wire_reverse) before .end.

.param dir=1
.param iforce=0.1
.param wire={dir > 0 ? wire_forward : wire_reverse}

* The default offset is the one that leaks more, because iovss below vss forward biases the QF
* collector-substrate junctions. A run that lost its voff then reads the larger leakage, not the smaller.
.param voff=-0.3

* wiring of the diodes that conduct at the offset: QF below vss, QR above
.param wire_leak={voff < 0 ? wire_forward : wire_reverse}

* leakage at the ground offset
vvdd vdd 0 {vdd}
viovdd iovdd 0 {vddio}
viovss iovss_pad 0 {voff}
rwire_leak iovss_pad iovss {wire_leak}
xleak vdd 0 iovdd iovss qg_vsslink

* clamp voltage at the forced current
iforce 0 clamp_pad {dir*iforce}
rwire_clamp clamp_pad clamp_vss {wire}
vvdd_clamp clamp_vdd 0 {vdd}
viovdd_clamp clamp_iovdd 0 {vddio}
xclamp clamp_vdd clamp_vss clamp_iovdd 0 qg_vsslink

.control
op
let leak = (abs(i(vvdd)) + abs(i(viovdd)) + abs(i(viovss))) * 1e9
echo "leak_na = $&leak"
let clamp = abs(v(clamp_pad))
echo "vclamp_v = $&clamp"
.endc

.end
