# quellgen

quellgen draws power-rail ESD clamps for the IHP SG13G2 pad ring. Each cell is a pad-ring spacer (LEF `CLASS PAD SPACER` on `sg13g2_ioSite`), 180 um tall and at most one 80 um pad pitch wide. The ring's rails cross it at the kit's heights, so you can place it between the kit's pads and fillers. The generator runs in Magic 8.3 batch mode with the kit's tech file. It reads every rule value from the kit's KLayout deck and the ring's geometry from the kit's sg13g2_io library, and instances the kit's own npn13G2 PCells.

The first cells are qg_string4, a four-stage forward diode string from vdd to vss with npn13G2V reverse diodes for the other polarity, and qg_vsslink, back-to-back diodes between the core ground vss and the I/O ground iovss. Their design notes and floorplans are in cells/CELL/README.md.

| Cell | Clamps | State |
|---|---|---|
| qg_string4 | vdd to vss, both polarities | drawn, DRC and LVS clean; every row met but the pulse peak with vdd positive at slow_25 (6.91 V against 6.5 V, and 7.09 V when the pulse enters at the cell's left edge, 7.03 V at its right) |
| qg_vsslink | vss to iovss, both ways | drawn, DRC and LVS clean; every row met but leakage with iovss 0.3 V below vss (3.8 nA at typ_25 against 2 nA, 23.9 uA at 125 C against 1.5 uA); the pulse peak entering at either edge is at most 2.43 V (slow_25) against 2.5 V |
| qg_llcds4 | vdd to vss, low leakage | studied, not drawn: no mapping of LLCDS onto npn13G2 meets every row, and the cell will take one emitter node a stage (doc/derivation.rst) |
| qg_llcds2_4 | vdd to vss, low leakage | studied, not drawn: the LLCDS2 ladder with stage 4's emitters on vss and rhigh of 0.3 to 4.28 MOhm meets every leakage and headroom row and misses the pulse and clamp rows (doc/derivation.rst) |
| qg_hbtclamp | vdd to vss, HBT triggered | planned (release 0.3) |

## What you need

| Tool | Version on the reference machine | Used for |
|---|---|---|
| `signoff` | 1.6c | the project's sign-off (DRC, LVS, extraction, LEF, specification) |
| Magic | 8.3.629 | drawing the layout |
| xschem | 3.4.7 | netlisting the schematics |
| ngspice | 45 | benches and the review probes |
| KLayout | 0.30.8 | the kit's PCells and the ring's side bands |
| Python 3 with the klayout module, NumPy and SciPy | 3.11 (`$PYTHON_EXE` where it is set) | the ring-segment check, the sheet solve of the wiring and the LLCDS fit |
| IHP SG13G2 kit | as installed under `$PDK_ROOT/ihp-sg13g2` | rules, ring, devices, models |
| Tcl 8.6 with tcllib, GNU make | from Debian | the generator and its tests |

`signoff` is a tool the project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, and is not a sign-off. Every named tool is used as installed, and none is replaced by another package.

Set `PDK_ROOT` to the folder that holds `ihp-sg13g2`. No other set-up is needed. xschem wants a settings folder in your home directory, which the build makes if it is missing.

## Building

Two commands do all the work on a fresh machine.

| Command | What it does |
|---|---|
| `make` | builds qg_string4 from its schematic through layout and LEF, and prints signoff's verdict on the drawn checks |
| `make test` | runs the test suites and then the whole `signoff run signoff/quellgen.toml` |

The steps behind them can also be run one at a time.

| Command | Output |
|---|---|
| `bin/quellgen rules` | build/rules.tcl, every rule of the kit's deck with its value, unit, JSON line and the .drc line that uses it |
| `bin/quellgen ring` | build/ring.tcl, the site, the pad pitch, every rail's heights per layer and the side bands of the kit's fillers and pads |
| `bin/quellgen search qg_string4` | build/search/qg_string4.csv, every candidate with its floorplan, wiring and verdict, and the chosen parameters as a `quellgen schematic` command |
| `bin/quellgen schematic qg_string4 -stages 4 -devices 15 -reverse 4 -nx 10 -emitter tied` | cells/qg_string4/qg_string4.sch and .sym, with four npn13G2V reverse diodes of Nx = 8 and le = 5 um |
| `bin/quellgen schematic qg_vsslink -stages 0 -devices 10 -nx 10 -emitter tied` | cells/qg_vsslink/qg_vsslink.sch and .sym, ten diodes each way |
| `bin/quellgen build qg_string4` | build/schematic/qg_string4.spice, build/devices/, build/gds/qg_string4.gds, build/wiring/qg_string4.lib (the wiring's resistance) and build/wiring/qg_string4.sheet.json (the sheet solve's input) |
| `bin/quellgen wiring qg_string4` | build/wiring/qg_string4.left.lib and .right.lib, the wiring solved from the drawn metal with each rail fed only at the cell's left or right edge |
| `python3 src/sheet.py build/wiring/qg_string4.sheet.json` | the wiring's resistance solved from the drawn metal, as a check of the library (`--feed left,right` for one edge) |
| `tclsh src/rails.tcl qg_string4` | each rail's resistance across the cell beside sg13g2_Filler200's |
| `bin/quellgen views qg_string4` | build/lef/qg_string4.lef |
| `make views` | copies the built LEFs over the committed ones in lef/ |
| `make search` | the search of every cell, each with its candidate count and wall time |
| `make segment` | the ring-segment check of every cell in both flips, between the kit's pads and fillers |
| `make review` | runs the probe decks of the design review in build/review |
| `make compare` | runs the dc and tlp benches on qg_string4 and on the kit's sg13g2_IOPadVdd, for doc/comparison.rst |
| `make study` | the LLCDS and LLCDS2 mapping study (build/study/llcds.txt and llcds2.txt, about a minute on 8 cores), then the fit of the thesis's equations against the R sweeps of bc_stage, bc_ladder and bc_ladder4 (build/optimum) |
| `tclsh src/rsweep.tcl bc_stage` | the R sweep of one LLCDS mapping at typ_25, typ_125 and leaky_125 into build/rsweep/bc_stage/, with the least-leakage picker's verdict on each |
| `tclsh fit/devices.tcl` and `python3 fit/llcds_fit.py --devices build/fit/devices --out build/fit/prediction.json` | the single-device sweeps of npn13G2 and the fit's prediction of the LLCDS leakage against R |

The schematic is the source of truth. The layout generator reads the device count, sizes and nets from the schematic's netlist, so LVS compares two independent paths. After you change a schematic, run `make views` and commit the new LEF, because sign-off compares the committed LEF with the one just built.

## Search

`bin/quellgen search CELL` finds the smallest layout of a cell that meets the locked specification. The candidates are every combination of the parameters in cells/CELL/CELL.space.

| Parameter | qg_string4 | qg_vsslink |
|---|---|---|
| stages | 4 | 0 (a link) |
| devices a stage, or each way | 10 to 16 | 8 to 12 |
| Nx of each npn13G2 | 8, 10 | 8, 10 |
| emitter | tied to the base, floating | tied to the base, floating |
| reverse diodes | 2 to 6 npn13G2V of Nx = 8, le = 5 um | none |

For each candidate the search writes the schematic, netlists it with xschem and computes the floorplan and wiring resistance exactly as `quellgen build` would. The floorplan, strap widths and via counts follow from the netlist by the generator's rules, so they are columns of the candidate table and not parameters of their own. A candidate whose floorplan the generator refuses, for example one wider than the 80 um pad pitch, is reported as refused and never simulated. Within the pitch a string of 13 to 15 devices a stage has only one floorplan, because six columns of Nx = 10 make the plan 88 um wide, and 16 devices a stage are refused for that reason. A floating emitter is refused too, because the straps cover each PCell's own emitter metal.

The others are simulated in order of area, then of npn13G2 emitters (the kit allows 4,000 a chip), then of the space file. Each runs the dc, tlp and headroom benches on its schematic netlist with its wiring, at every corner and setting that a binding row of the locked file names. The corners are read from the locked file alone. A simulated figure must meet its limit with a margin of 2% of the limit, while a drawn width or height must meet it exactly. A candidate whose run ngspice abandons (timestep too small) is reported as aborted and never chosen, and its remaining runs are dropped. Beside the locked rows the search judges two of its own at the points of each pulse row: pulse_margin_v at least 0.2 V, so that no junction comes within 0.2 V of its minimum breakdown during the pulse, and no device heating by more than 433 K, which release 0.1's nine npn13G2 reverse diodes reached at slow_25. The runs share the cores, one ngspice thread each, and candidates are judged strictly in order, so the choice does not depend on the core count. The search stops at the first candidate that passes every row.

When no candidate passes, the search names the rows that none meets and chooses the nearest candidate: the fewest points missed (a row at one corner and setting), then the least shortfall of its worst row in whole percent of the limit, then area and emitters. This is the case for both cells today (see signoff/pending), and the committed schematics hold that choice.

| Cell | Choice | Rows no candidate meets |
|---|---|---|
| qg_string4 | 15 devices a stage, Nx = 10, emitter tied, 4 reverse diodes | string4_vpeak, string4_pulse_margin (the search's own) |
| qg_vsslink | 10 devices each way, Nx = 10, emitter tied | vsslink_leak_cold, vsslink_leak_hot |

`make search` on this release, on 8 cores, took the times below. A transient that ngspice stops is run again at other step sizes (benches/README.md), so only a candidate that stops at every step counts as aborted.

| Cell | Candidates | Refused | Aborted | Ran to the end | Wall time |
|---|---|---|---|---|---|
| qg_string4 | 140 | 80 | 12 | 48 | 153 s |
| qg_vsslink | 20 | 10 | 3 | 7 | 12 s |

On a clean clone of commit 0b72eca held to 2 cores (`taskset -c 0,1`, empty HOME), `.ci/run` took 1086 s in all and passed 806 of 806 (805 tcltest cases and the sign-off run); in it tests/search.test took 388.9 s for qg_string4 (140 candidates, 60 judged, 80 refused) and 37.1 s for qg_vsslink (20 candidates, 10 judged, 10 refused), inside the 60-minute budget for `make test` on a 2-core machine.

`bin/quellgen search CELL -write` writes the choice into the schematic, and `-check` fails, naming each parameter, when the committed schematic does not hold it. tests/search.test reruns the search on both cells in `make test`.

## Sign-off

The specification is signoff/quellgen.limits.toml, a locked copy of the project's limits that you must not edit. signoff/quellgen.toml includes it and lists the cells, views and benches. Run the whole sign-off with

    signoff run signoff/quellgen.toml

A run takes about two minutes on 8 cores (1 min 43 s on this release). Its report is build/signoff/quellgen/report.json. Every item that is not met yet, and every cell, check and fault of the plan that is not built yet, has a row with its reason in signoff/pending. No release is tagged while that file holds a row.

Beside the locked rows, signoff/quellgen.toml holds four rows of the project's own: the pulse peak and the clamp voltage of each cell with the wiring solved from the drawn metal and each rail fed at one cell edge, the left and then the right, judged on the worse against the locked rows' limits (benches/README.md, Wiring fed at one edge). In the ring the pulse enters a cell beside one pad, so these rows show any figure that depends on which side the pad is on. Each cell joins every layer of its rails inside its frame, as the kit's power pads do, for the same reason.

Density rules are not judged on a single cell, because the kit's own pads and fillers fail them. They are judged on the filled chip.

## Ring segment

signoff judges each cell alone, so the project's own ring-segment check places every cell in a segment of the kit's cells: sg13g2_IOPadVdd, sg13g2_Filler200, the cell, sg13g2_Filler200 and sg13g2_IOPadVss, abutted by their LEF widths. It runs for every cell as drawn and mirrored, which are the two placements a ring gives a cell with its rails at the kit's heights. Run it with

    make segment

Each segment must pass five steps, and its report is build/segment/CELL.FLIP/report.txt.

| Step | Passes when |
|---|---|
| assemble | every kit cell exists in the kit's GDS, and the cell's GDS fits its LEF width |
| edges | at every abutment, the rails on Metal3 to TopMetal2 meet at the same heights from both sides; at the cell's sides only on the layers its LEF declares for each rail, while on a layer the cell frees the neighbour's rail must end at the side and the cell's own metal keep Mn.f (0.6 um) from it |
| drc | the kit's run_drc.py, without its density rules, finds no violation |
| tied | Magic's extraction gives vdd and iovdd one net each, and vss joined to iovss through the kit's substrate ties |
| untied | with the contacts of every substrate tap removed, vss and iovss are two nets, so they meet nowhere in metal |

In a ring of the kit's cells both grounds are joined through the substrate. The separation of vss and iovss inside qg_vsslink is therefore judged on the cell alone, by signoff lvs.

## Layout of the repository

| Path | Holds |
|---|---|
| bin/quellgen | the command line |
| src/ | rule table, ring frame, schematic writer, netlist reader, floorplan, Magic drawing, wiring resistance and its sheet solve, rail resistance, views, the benches' ngspice runner, headroom and pulse margin, locked corners and rows, convergence sweep, area search, the LLCDS and LLCDS2 mappings, R sweep, least-leakage picker, the ladder's hand calculation and study |
| benches/ | the ngspice decks of each cell and the command bench that signoff runs |
| devices/ | KLayout Python that writes the kit's PCells and measures their terminals |
| cells/CELL/ | the schematic, symbol, search space and design notes of each cell |
| lef/ | committed LEF views, each naming its generator in its header |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| fit/ | the single-device sweeps and the scipy fit of the thesis's LLCDS and LLCDS2 equations |
| doc/ | the design review, the derivation of the low-leakage strings, the comparison with the kit's clamp pad and the datasheets |
| tests/ | tcltest suites, own inputs in tests/cases, planted faults in tests/faults |
