# Benches

Each cell has three ngspice decks here, each with a title line: CELL_dc.sp, CELL_tlp.sp and CELL_headroom.sp. `signoff run` simulates them on the netlist that `signoff extract` writes, at every corner of the locked specification, and judges the figures they print as `name = number`.

signoff runs each deck through benches/bench.tcl, its command bench. The command puts the corner's header, the extracted cell and the cell's wiring resistance (build/wiring/CELL.lib, in the section of the corner's res) in before the deck's `.end`, runs ngspice on one thread in the run's own folder, and exits non-zero on any ngspice error, aborted analysis, failed measure or missing figure. The dc bench of a string also breaks every npn13G2 substrate terminal out through one ammeter, because the extracted netlist ties them to vss and parallel devices lose their names.

| Bench | Prints | Stimulus |
|---|---|---|
| CELL_dc | leak_na, sub_na, vclamp_v | rails at the corner's vdd and vddio, and a second instance with 100 mA forced in direction dir through the wiring |
| CELL_tlp | vpeak_v, pulse_margin_v | a 1.33 A pulse, 100 ns at half height with 2 ns edges, in direction dir, from a current source with a 1 kOhm Norton resistance, into the unpowered cell through its wiring. pulse_margin_v is the least margin of any junction below the breakdown table in src/headroom.tcl, taken at each junction's largest reverse voltage over the whole transient, and tlp/pulse.txt in the run's folder lists every pair. The port behind the deck's rwire is judged at the pad's node, because a device that carries no current sits on the rail and sees the rail's whole voltage, while the lumped wire stands for the path of the devices that conduct. The kit's VBIC model has no junction breakdown, so a negative margin is printed like any other and marks a run outside the model's range |
| CELL_headroom | margin_v | rails at the corner's vdd and vddio; every junction's reverse voltage against the breakdown table in src/headroom.tcl |
| CELL_edge | vpeak_v, vclamp_v, pulse_margin_v and rise_k of the worse feed, and vpeak_left_v, vpeak_right_v, vclamp_left_v, vclamp_right_v, pulse_margin_left_v and pulse_margin_right_v | the cell's own tlp and dc decks, run as in CELL_tlp and CELL_dc once with the wiring of build/wiring/CELL.left.lib and once with that of CELL.right.lib, in the folders edge_left and edge_right. The worse feed has the greater vpeak_v, vclamp_v and rise_k and the lesser pulse_margin_v, each figure taken on its own |
| vsslink_dc | leak_na, vclamp_v | vss at 0 V and iovss at the ground offset voff through the wiring, vdd and iovdd at the corner's rails, and a second instance with 100 mA forced across vss and iovss in direction dir through the wiring |
| vsslink_tlp | vpeak_v, pulse_margin_v | the pulse of CELL_tlp across vss and iovss, in direction dir, into the unpowered link through its wiring. pulse_margin_v is taken as in CELL_tlp |
| vsslink_headroom | margin_v | the rails, vss at 0 V and iovss at voff = -0.3 V and then +0.3 V; the least margin of the two runs |

leak_na is the current delivered by every supply that the bench drives, so no pin can hide leakage. vclamp_v and vpeak_v are magnitudes in the direction of the forced current, so one limit serves both directions. For a string, dir = 1 drives current into vdd and dir = -1 into vss.

To run one bench while you work, use

    signoff sim signoff/quellgen.toml string4_tlp --corner slow_25

which leaves each run's deck and log under build/signoff/.

A transient that ngspice stops with 'timestep too small' is run again with a largest step of 50 ps, then 200 ps, then 20 ps (`qg::spice::retry_steps` in src/spice.tcl), and the first run that ends is the bench's; the stopped runs' logs stay in the run's folder as run.stopped1.log and on. With npn13G2V reverse diodes the string's tlp deck stops so at the pulse's corners on some sizes and corners only, which step gets through differs from run to run, and every step that ends gives the same peak within 0.02%. Only a run that stops at every step is reported as aborted.

The tlp decks integrate with Gear's method. With the trapezoidal default, some sizes stop with 'timestep too small' on the pulse's first edge at the 125 C corners, and the two methods agree on the peak within 0.01%. The link's tlp deck also sets reltol to 1e-4, because M = 11 at typ_125 stopped in the same way with the default, and the peaks agree within 0.03%. tests/convergence.test runs the dc and tlp decks of qg_string4 over M = 12 to 24 devices a stage, and those of qg_vsslink over 8 to 16 devices each way with the dc deck at both ends of the ground offset. Each runs at every corner in both directions, and the test fails on any run that ends in an ngspice error, unless signoff/pending lists that size and corner as a miss, in which case the test checks that it still fails.

## Wiring fed at one edge

build/wiring/CELL.lib takes each rail as one ideal node across the whole cell. In a pad ring the pulse enters the cell at one side, from the kit pad beside it, and the rail metal between that side and the devices is in series. build/wiring/CELL.left.lib and CELL.right.lib hold the same two resistances in the same sections, solved as sheets from the drawn metal with each rail fed only at one edge of the cell. Left and right are the edges of the cell as drawn, in its GDS and LEF, and the left library stands for a pad that abuts the drawn cell on its left. A ring places a cell as drawn or mirrored, and a pad on the right of the drawn cell is the same placement as a pad on the left of the mirrored cell, so the two feeds cover every placement beside one pad. The placement is not known when a cell is signed off, and the edge rows therefore judge the worse feed.

The edge bench finds both libraries and their sections before it runs anything, and a missing library or section fails it, as does any failed run. The link's dc deck runs at its default voff, which changes only the leakage instance and not vclamp_v.

## The ground link

qg_vsslink joins the core ground vss and the I/O ground iovss with two sets of npn13G2 base-collector diodes: QF conducts from vss into iovss and QR from iovss into vss. The ground offset voff is v(iovss) - v(vss). dir = 1 drives current into vss and out of iovss, through QF and wire_forward, and dir = -1 into iovss, through QR and wire_reverse.

The leakage of the link is the sum of the magnitudes of the currents that the vdd, iovdd and iovss sources deliver, so a negative current cannot pass as a small one. The leakage path takes wire_forward when voff is negative and wire_reverse otherwise, after the set of diodes that conducts. There is no sub_na figure, because no row of the limits reads one.

Every substrate pin of the link is on vss. When iovss lies below vss, the collector-substrate junctions of QF are forward biased, so the leakage at voff = -0.3 V is more than ten times that at +0.3 V (3.8 nA against 0.28 nA at typ_25 and 24 uA against 0.25 uA at typ_125). The dc deck defaults to the negative offset, so a run without its voff reads the larger leakage.

signoff passes voff only to the dc bench, whose leakage rows name it. The headroom bench therefore reads the two offsets from those rows in the locked limits (`qg::corners::offsets`) and runs the deck once at each, in the folders voff_-0.3 and voff_0.3 beside a summary headroom.txt. At either end one set of diodes sees 0.3 V in reverse, which leaves 3.5 V below BVCBO.

The link's tlp deck heats each QF by some 320 K at M = 10, because every device carries 133 mA at about 1.7 V. At M = 8 and slow_25 the heating passes 500 K and the transient stops with 'timestep too small' at about 33 ns in both directions, with the peak already near 2.7 V.

## The LLCDS study

Two decks serve the LLCDS study (`make study`) and the R sweep of src/rsweep.tcl. Each instantiates a string written by src/llcds.tcl as `.subckt llcds vdd vss`, four stages of npn13G2 with ideal wires and qg_string4's four npn13G2V reverse diodes, in one of eight mappings (doc/derivation.rst).

| Bench | Prints | Stimulus |
|---|---|---|
| llcds_rsweep | leak_na, sub_na and every net's voltage at each point | the rail at 1.32 V; one operating point at each bias resistance, set with `alter`, and one with the resistors open (1e18 ohm) |
| llcds_tlp | vpeak_v, pulse_margin_v | the pulse of CELL_tlp into the unpowered string, with no wiring, at the bias resistance rbias |

The figures of each sweep point are kept in ngspice variables and echoed after the last point, because a gmin-stepping note on stderr can otherwise land inside a printed line.
