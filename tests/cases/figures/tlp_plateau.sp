qg_string4 tlp plateau in dc
* The tlp bench's circuit held at the pulse's 1.33 A, with its 1 kOhm Norton resistance and the
* wiring, once as extracted (xhot, self-heating settled) and once with every npn13G2 at selft=0
* (xcold). tests/figures.test adds the wiring, the corner and both netlists before .end.

.param iplateau=1.33

* self-heating settled
ihot 0 hot_pad {iplateau}
rnorton_hot hot_pad 0 1k
rwire_hot hot_pad hot_vdd {wire_forward}
xhot hot_vdd 0 0 0 qg_string4

* no self-heating
icold 0 cold_pad {iplateau}
rnorton_cold cold_pad 0 1k
rwire_cold cold_pad cold_vdd {wire_forward}
xcold cold_vdd 0 0 0 qg_string4_cold

.control
op
let hot_v = v(hot_pad)
let cold_v = v(cold_pad)
echo "hot_v = $&hot_v"
echo "cold_v = $&cold_v"
.endc

.end
