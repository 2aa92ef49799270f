qg_vsslink headroom bench
* Every junction's reverse voltage with vss at 0 V and iovss at the ground offset voff, with vdd
* and iovdd at the corner's rails. benches/bench.tcl runs it once at each end of the offset range
* that the vsslink_leak rows give, and src/headroom.tcl adds the corner, the extracted cell, the
* offset and a second .control block that prints each net's voltage before .end.

* With no offset no junction is reverse biased, so a run that lost its voff has no margin and fails.
.param voff=0

vvdd vdd 0 {vdd}
viovdd iovdd 0 {vddio}
viovss iovss 0 {voff}
xdut vdd 0 iovdd iovss qg_vsslink

.control
op
.endc

.end
