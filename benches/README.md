# Benches

Each cell has three ngspice decks here, each with a title line: CELL_dc.sp, CELL_tlp.sp and CELL_headroom.sp. `signoff run` simulates them on the netlist that `signoff extract` writes, at every corner of the locked specification, and judges the figures they print as `name = number`.

signoff runs each deck through benches/bench.tcl, its command bench. The command puts the corner's header, the extracted cell and the cell's wiring resistance (build/wiring/CELL.lib, in the section of the corner's res) in before the deck's `.end`, runs ngspice on one thread in the run's own folder, and exits non-zero on any ngspice error, aborted analysis, failed measure or missing figure. The dc bench also breaks every npn13G2 substrate terminal out through one ammeter, because the extracted netlist ties them to vss and parallel devices lose their names.

| Bench | Prints | Stimulus |
|---|---|---|
| CELL_dc | leak_na, sub_na, vclamp_v | rails at the corner's vdd and vddio, and a second instance with 100 mA forced in direction dir through the wiring |
| CELL_tlp | vpeak_v | a 1.33 A pulse, 100 ns at half height with 2 ns edges, in direction dir, from a current source with a 1 kOhm Norton resistance, into the unpowered cell through its wiring |
| CELL_headroom | margin_v | rails at the corner's vdd and vddio; every junction's reverse voltage against the breakdown table in src/headroom.tcl |

leak_na is the current delivered by every supply that the bench drives, so no pin can hide leakage. vclamp_v and vpeak_v are magnitudes in the direction of the forced current, so one limit serves both directions. dir = 1 drives current into vdd and dir = -1 into vss.

To run one bench while you work, use

    signoff sim signoff/quellgen.toml string4_tlp --corner slow_25

which leaves each run's deck and log under build/signoff/.

The tlp deck integrates with Gear's method. With the trapezoidal default, some sizes stop with 'timestep too small' on the pulse's first edge at the 125 C corners, and the two methods agree on the peak within 0.01%. tests/convergence.test runs the dc and tlp decks over M = 12 to 24 devices a stage at every corner in both directions, and fails on any run that ends in an ngspice error.
