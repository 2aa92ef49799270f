qg_string4 devices one at a time
* One npn13G2 (nx=10) for each stage of the string, at the stage's terminals when the rail divides
* evenly, and one reverse diode (npn13G2V, nx=8, le=5 um) across the whole rail. Every substrate pin sits on its own 0 V
* ammeter. tests/figures.test adds the corner's header before .end.

.param vdd=1.2

* stages: base and emitter on the anode, collector on the cathode
vanode1 anode1 0 {vdd}
vcathode1 cathode1 0 {vdd*3/4}
vsubstrate1 substrate1 0 0
xstage1 cathode1 anode1 anode1 substrate1 npn13G2 nx=10

vanode2 anode2 0 {vdd*3/4}
vcathode2 cathode2 0 {vdd/2}
vsubstrate2 substrate2 0 0
xstage2 cathode2 anode2 anode2 substrate2 npn13G2 nx=10

vanode3 anode3 0 {vdd/2}
vcathode3 cathode3 0 {vdd/4}
vsubstrate3 substrate3 0 0
xstage3 cathode3 anode3 anode3 substrate3 npn13G2 nx=10

vanode4 anode4 0 {vdd/4}
vcathode4 cathode4 0 0
vsubstrate4 substrate4 0 0
xstage4 cathode4 anode4 anode4 substrate4 npn13G2 nx=10

* reverse diode: collector on the rail, base and emitter on 0 V
vcollector collector 0 {vdd}
vreverse reverse 0 0
vsubstrate5 substrate5 0 0
xreverse collector reverse reverse substrate5 npn13G2v nx=8 le=5e-6

.control
op

* print currents into the anodes and the collector, and out of every substrate pin, in nA
let anode1_na = -i(vanode1) * 1e9
let anode2_na = -i(vanode2) * 1e9
let anode3_na = -i(vanode3) * 1e9
let anode4_na = -i(vanode4) * 1e9
let reverse_na = -i(vcollector) * 1e9
let substrate1_na = i(vsubstrate1) * 1e9
let substrate2_na = i(vsubstrate2) * 1e9
let substrate3_na = i(vsubstrate3) * 1e9
let substrate4_na = i(vsubstrate4) * 1e9
let substrate5_na = i(vsubstrate5) * 1e9
echo "anode1_na = $&anode1_na"
echo "anode2_na = $&anode2_na"
echo "anode3_na = $&anode3_na"
echo "anode4_na = $&anode4_na"
echo "reverse_na = $&reverse_na"
echo "substrate1_na = $&substrate1_na"
echo "substrate2_na = $&substrate2_na"
echo "substrate3_na = $&substrate3_na"
echo "substrate4_na = $&substrate4_na"
echo "substrate5_na = $&substrate5_na"
.endc

.end
