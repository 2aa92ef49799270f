qg_vsslink tlp plateau in dc
* The tlp bench's circuit held at the pulse's 1.33 A in direction dir, with its 1 kOhm Norton
* resistance and the wiring, once as extracted (xhot, self-heating settled) and once with every
* npn13G2 at selft=0 (xcold). tests/figures.test adds the wiring, the corner and both netlists
* before .end.

.param iplateau=1.33
.param dir=1
.param wire={dir > 0 ? wire_forward : wire_reverse}

* self-heating settled
ihot 0 hot_pad {dir*iplateau}
rnorton_hot hot_pad 0 1k
rwire_hot hot_pad hot_vss {wire}
xhot 0 hot_vss 0 0 qg_vsslink
bhot hot_across 0 v={dir} * v(hot_pad)

* no self-heating
icold 0 cold_pad {dir*iplateau}
rnorton_cold cold_pad 0 1k
rwire_cold cold_pad cold_vss {wire}
xcold 0 cold_vss 0 0 qg_vsslink_cold
bcold cold_across 0 v={dir} * v(cold_pad)

.control
op
let hot_v = v(hot_across)
let cold_v = v(cold_across)
echo "hot_v = $&hot_v"
echo "cold_v = $&cold_v"
.endc

.end
