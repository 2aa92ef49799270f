qg_vsslink devices one at a time
* One npn13G2 (nx=10) of each way of the link at each end of the ground offset (low and high), with
* vss at 0 V and iovss at the offset. Base and emitter share a source and the substrate has its own,
* so that the base-collector and collector-substrate currents can be told apart. Then one device of
* each way at its share of the clamp bench's 100 mA. tests/figures.test adds the corner's header,
* the offsets and the device counts before .end.

.param low=-0.3 high=0.3
.param iforce=0.1 forward=10 reverse=10

* QF at the low offset: collector on iovss, base, emitter and substrate on vss
vqf_c_low qf_c_low 0 {low}
vqf_b_low qf_b_low 0 0
vqf_s_low qf_s_low 0 0
xqf_low qf_c_low qf_b_low qf_b_low qf_s_low npn13G2 nx=10

* QR at the low offset: collector and substrate on vss, base and emitter on iovss
vqr_c_low qr_c_low 0 0
vqr_b_low qr_b_low 0 {low}
vqr_s_low qr_s_low 0 0
xqr_low qr_c_low qr_b_low qr_b_low qr_s_low npn13G2 nx=10

* the same at the high offset
vqf_c_high qf_c_high 0 {high}
vqf_b_high qf_b_high 0 0
vqf_s_high qf_s_high 0 0
xqf_high qf_c_high qf_b_high qf_b_high qf_s_high npn13G2 nx=10

vqr_c_high qr_c_high 0 0
vqr_b_high qr_b_high 0 {high}
vqr_s_high qr_s_high 0 0
xqr_high qr_c_high qr_b_high qr_b_high qr_s_high npn13G2 nx=10

* QF at its share of 100 mA in direction 1: into base, emitter and substrate, collector at 0 V
iqf_clamp 0 qf_anode {iforce/forward}
xqf_clamp 0 qf_anode qf_anode qf_anode npn13G2 nx=10

* QR at its share in direction -1: into base and emitter, collector and substrate at 0 V
iqr_clamp 0 qr_anode {iforce/reverse}
xqr_clamp 0 qr_anode qr_anode 0 npn13G2 nx=10

.control
op

* print the current each source delivers into its pin, in nA, and the clamp voltages
let qf_c_low_na = -i(vqf_c_low) * 1e9
let qf_b_low_na = -i(vqf_b_low) * 1e9
let qf_s_low_na = -i(vqf_s_low) * 1e9
let qr_c_low_na = -i(vqr_c_low) * 1e9
let qr_b_low_na = -i(vqr_b_low) * 1e9
let qr_s_low_na = -i(vqr_s_low) * 1e9
let qf_c_high_na = -i(vqf_c_high) * 1e9
let qf_b_high_na = -i(vqf_b_high) * 1e9
let qf_s_high_na = -i(vqf_s_high) * 1e9
let qr_c_high_na = -i(vqr_c_high) * 1e9
let qr_b_high_na = -i(vqr_b_high) * 1e9
let qr_s_high_na = -i(vqr_s_high) * 1e9
let forward_v = v(qf_anode)
let reverse_v = v(qr_anode)
echo "qf_c_low_na = $&qf_c_low_na"
echo "qf_b_low_na = $&qf_b_low_na"
echo "qf_s_low_na = $&qf_s_low_na"
echo "qr_c_low_na = $&qr_c_low_na"
echo "qr_b_low_na = $&qr_b_low_na"
echo "qr_s_low_na = $&qr_s_low_na"
echo "qf_c_high_na = $&qf_c_high_na"
echo "qf_b_high_na = $&qf_b_high_na"
echo "qf_s_high_na = $&qf_s_high_na"
echo "qr_c_high_na = $&qr_c_high_na"
echo "qr_b_high_na = $&qr_b_high_na"
echo "qr_s_high_na = $&qr_s_high_na"
echo "forward_v = $&forward_v"
echo "reverse_v = $&reverse_v"
.endc

.end
