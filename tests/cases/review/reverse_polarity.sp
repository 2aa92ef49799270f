* reverse-polarity pulse into the four-stage string with its reverse diode
* Run from the project root with: make review
* Run 2026-12-22 (make review): vss reached 4.17 V at 12.4 ns, then ngspice stopped with
* 'timestep too small' in a string device's thermal node; the reverse-polarity bench must converge first.
.lib cornerHBT.lib hbt_typ
.include string4_ideal.inc
.temp 25
* the pulse drives vss positive against vdd, from a source with a 1 kOhm Norton resistance
ip 0 vss pulse(0 1.33 10n 2n 2n 100n 1u)
rp vss 0 1k
xs 0 vss string4
xr 0 vss reverse
.tran 0.5n 130n
.control
set num_threads=1
run
meas tran vpeak_v max v(vss)
meas tran vplateau_v find v(vss) at=60n
.endc
.end
