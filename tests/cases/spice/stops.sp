transient that a stand-in ngspice stops
* tests/bench.test runs this deck with a stand-in for ngspice on PATH, tests/cases/spice/fake_ngspice,
* which stops it unless its transient has the largest step given in its environment
v1 a 0 1
r1 a 0 1k
.control
tran 0.1n 130n
echo "half_v = 0.5"
.endc
.end
