* reverse-polarity pulse into the four-stage string without a reverse diode
* Run from the project root with: make review
* Run 2026-12-22 (make review): vss reached 402 V at 10.8 ns before ngspice stopped; VBIC has no
* breakdown, so nothing in the string limits the voltage.
.lib cornerHBT.lib hbt_typ
.include string4_ideal.inc
.temp 25
* the pulse drives vss positive against vdd, from a source with a 1 kOhm Norton resistance
ip 0 vss pulse(0 1.33 10n 2n 2n 100n 1u)
rp vss 0 1k
xs 0 vss string4
.tran 0.5n 130n
.control
set num_threads=1
run
meas tran vpeak_v max v(vss)
meas tran vplateau_v find v(vss) at=60n
.endc
.end
