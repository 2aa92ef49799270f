* Headroom case whose least margin lies at the cold end (design review B5)
* A resistor from vdd feeds a diode-connected npn13G2, xa, whose forward base-emitter voltage sets
* nb; xb's emitter sits on nb and its base on vss, so its emitter-base junction is reverse biased by
* xa's Vbe, which is larger cold (about -2 mV/K at a nearly constant current). xb's E-B margin
* against BVEBO (1.0 V) is then least at 25 C. xa's collector-emitter (base not on the emitter) is
* judged against BVCEO (1.4 V) and stays 0.4 V further off.
.subckt cold_end vdd vss iovdd iovss
rbias vdd nb 100k
xa nb nb vss vss npn13G2 Nx=1
xb vss vss nb vss npn13G2 Nx=1
.ends cold_end
