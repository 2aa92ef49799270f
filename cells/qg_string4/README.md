# qg_string4

qg_string4 is the conventional forward diode string of the thesis *ESD protection circuit design for SiGe processes*, section 4.1 (Fig. 4.2), mapped onto SG13G2. Each diode is the base-collector junction of an npn13G2 with its emitter tied to its base, anode on the base and cathode on the collector. Four stages in series clamp vdd to vss. Four npn13G2V, with base and emitter on vss and collector on vdd, carry a pulse of the other polarity, because with vss positive every string diode is reverse-biased, and their base-collector junctions (BVCBO 7.0 V) hold the forward peak that an npn13G2's (3.8 V) could not.

| Parameter | Value | Where it is set |
|---|---|---|
| stages | 4 | cells/qg_string4/qg_string4.sch |
| devices a stage | 15 npn13G2, Nx = 10 | cells/qg_string4/qg_string4.sch |
| emitter connection | tied to the base | cells/qg_string4/qg_string4.sch |
| reverse diodes | 4 npn13G2V, Nx = 8, le = 5 um, emitter tied to the base | cells/qg_string4/qg_string4.sch, the device fixed by src/schematic.tcl |
| size | 74 x 180 um, 13,320 um2 | floorplan, from the schematic |
| npn13G2 emitters | 600 | 60 devices of 10 emitters |
| npn13G2V emitters | 32 | 4 devices of 8 emitters |

The schematic is written by `bin/quellgen schematic qg_string4 -stages 4 -devices 15 -reverse 4 -nx 10 -emitter tied` and is the source of truth for the layout, which reads device counts, sizes and nets from its netlist. The sizes are the choice of `bin/quellgen search qg_string4`, described under Sizing. Every row of the specification holds at every corner except the pulse peak with vdd positive at slow_25, which the wiring puts 0.41 V over its limit, and 0.59 V over it when the pulse enters at one edge of the cell. Both are listed in signoff/pending.

The deck caps npn13G2 at 4,000 emitters a chip (rule npn13G2.bR) and npn13G2V at 800 (rule npn13G2V.cR), so a chip holds at most six qg_string4, a limit that the npn13G2 set.

## Ports

| Port | Use | Layers in the cell |
|---|---|---|
| vdd | core supply, clamp anode | Metal3 at 160 to 178 um, Metal4 at 140 to 155.8 um, Metal5 and TopMetal1 at 140 to 158 um |
| vss | core ground, clamp cathode, substrate | Metal3 at 140 to 158 um, Metal4 at 162.2 to 178 um, Metal5 and TopMetal1 at 160 to 178 um |
| iovdd | I/O supply, passes through | Metal5, TopMetal1 and TopMetal2 at the kit's heights |
| iovss | I/O ground, passes through | Metal5, TopMetal1 and TopMetal2 at the kit's heights |

Every rail crosses the full width at the heights of the kit's sg13g2_Filler200, so the cell abuts the kit's pads and fillers. Inside its frame the cell takes Metal3 and Metal4 out of the iovdd and iovss rails for its own wiring, as the kit's sg13g2_IOPadVdd takes TopMetal2 out of the same rails for its pad, and the LEF declares those rails on the three layers kept. The neighbours' Metal3 and Metal4 rails of iovdd and iovss then end at the cell's sides, and the cell keeps its own Metal3 and Metal4 0.6 um (rule Mn.f) from both sides.

The cell joins every layer of vdd and of vss inside its frame, as the kit's power pads do, so a pulse that enters beside one pad spreads on TopMetal1 and not on one thin layer. Via4 and TopVia1 arrays run across the width wherever two neighbouring layers of a net overlap: vdd's Metal4, Metal5 and TopMetal1 at 140 to 158 um and vss's at 160 to 178 um. Each net's Metal3 lies in the other net's band, so seven Metal4 tabs bridge the gap between the bands, alternating vss, vdd, vss and so on across the width with vss at both ends. Each tab runs from its own net's Metal4 to 0.6 um (rule Mn.f) short of the other net's and lies over a Metal3 stub of its own net, and the six rows of Via3 under each tab join the two (484 cuts for vss, 363 for vdd). The arrays and tabs keep their enclosure and a cut space from both sides, where the rails are exactly those of the kit's filler.

The string reaches the rails where it can: stage 1 runs its Metal4 straps into vdd's Metal4 at 140 um, stage 4 its Metal3 straps into vss's Metal3 at 140 um, and the reverse diodes reach vss's Metal3 below 158 um and vdd's Metal3 above 160 um through Via2.

Each rail's resistance across the cell, on the layers that the cell keeps, beside sg13g2_Filler200's over the same 74 um on every layer its LEF declares, from `tclsh src/rails.tcl qg_string4` (the kit's Magic extraction rules, tests/rails.test compares one rail at one corner with a hand calculation):

| Rail | Layers in qg_string4 | qg_string4, typ | sg13g2_Filler200, typ | qg_string4, wcs | sg13g2_Filler200, wcs |
|---|---|---|---|---|---|
| vdd | Metal3 to TopMetal1 | 46.6 mohm | 46.6 mohm | 54.4 mohm | 54.4 mohm |
| vss | Metal3 to TopMetal1 | 46.6 mohm | 46.6 mohm | 54.4 mohm | 54.4 mohm |
| iovdd | Metal5, TopMetal1, TopMetal2 | 9.9 mohm | 8.5 mohm | 12.5 mohm | 10.7 mohm |
| iovss | Metal5, TopMetal1, TopMetal2 | 8.7 mohm | 7.5 mohm | 11.0 mohm | 9.4 mohm |

## Least wiring

With ideal wires, 15 devices a stage peak at 6.15 V at slow_25, which leaves 0.35 V, or 0.26 ohm at 1.33 A, for the whole forward path. Before the wiring was drawn, each candidate floorplan was worked out at the least forward resistance that it reaches with each layer set, with the same element model as the drawn cell (Wiring resistance) and the drawn cuts: the PCell's own 80 emitter Via1 cuts a device, 152 collector cuts a device over the collector strip that the generator widens, and full Via2 and Via3 arrays between layers. The table comes from `tclsh tests/cases/review/least_wiring.tcl` (run by `make review`).

| Floorplan | Layers | Straps, typ | Plate and buses, typ | Cuts, typ | Feed, typ | Total, typ | Total, wcs |
|---|---|---|---|---|---|---|---|
| folded (release 0.1) | Metal2 | 0.994 | 0.247 | 0.046 | 0.111 | 1.399 ohm | 1.712 ohm |
| folded | Metal2, Metal3 | 0.487 | 0.124 | 0.054 | 0.111 | 0.775 ohm | 0.991 ohm |
| folded, drawn | Metal2 to Metal4 | 0.293 | 0.082 | 0.064 | 0 | 0.439 ohm | 0.582 ohm |
| straight stack of flat devices | Metal2 to Metal4, full-width Metal4 feed sheet | 0.487 | | 0.046 | 0.149 | 0.681 ohm | 0.846 ohm |

The cuts' floor is 0.102 ohm at wcs in every folded row: the emitters' own cuts are 0.067 ohm over four stages of 15 and the collectors' 0.035 ohm. The drawn plan's stitching adds 0.041 ohm.

Without Metal4 the folded plan has no way from vdd to stage 1 but the one release 0.1 drew through its npn13G2 reverse diodes (0.111 ohm at typ, 0.156 at wcs, counted in the first two rows), because Metal3 at 140 to 158 um is vss. With Metal4, stage 1 reaches vdd's Metal4 directly.

The straight stack puts four stages of five rows of three flat devices (35.55 um a stage) under vss's rails, with stage 1 at the bottom, and feeds it from vdd's Metal4 at 140 um with a Metal4 sheet the full width (70 um). Each stage carries its current across its rows on Metal3, its anode and cathode on half the width each, and the Metal2 strips along the rows take their devices' current over the whole width and hand it to their half of Metal3 (a twelfth of their resistance per length over the width). The figure leaves out the cuts between the layers and the Metal3 islands that the crossing nets need, so it is a lower bound, and it is still above the folded plan's. The folded plan on Metal2 to Metal4 is therefore drawn. It misses the 0.26 ohm of slow_25 by 0.32 ohm, and the slow_25 point of the pulse row stays a listed miss with a bound of 6.15 V + 1.33 A x 0.582 ohm = 6.92 V.

## Floorplan

The kit's PCell draws an npn13G2 of Nx = 10 in an outline of 23.35 x 7.11 um (166 um2), with its terminals as three strips along its length, and an npn13G2V of Nx = 8 and le = 5 um in 24.12 x 11.2 um (270 um2), its base and collector bars along its length on either side of its emitters' Metal2. The string is folded, its devices turned upright: two stages run down the left half from vdd and two climb the right half to vss, so both ends of the string come to the top of the cell, where the rails are.

| Quantity | Arithmetic | Value |
|---|---|---|
| devices a stage | 5 columns x 3 rows | 15 slots |
| half width | 5 x 7.11 um | 35.55 um |
| half height | 2 stages x 3 rows x 23.35 um | 140.1 um |
| side margin | filler NWell overhang 0.62 + NW.f 0.24 - ring inset 0.2 | 0.66 um |
| gap between halves | Mn.f, for Metal2 wider than 10 um | 0.6 um |
| width | 2 x 0.66 + 2 x 35.55 + 0.6 = 73.02, up to whole sites | 74 um |
| halves | top where the reverse row's vss plates keep 4 rows of Via2 under vss's Metal3: 158 - 0.05 - 1.64 - 0.6 - 0.05 | 15.56 to 155.66 um |
| reverse diodes | 4 npn13G2V turned upright, 11.2 um each, centred | 155.66 to 179.78 um |

Four columns would need 4 rows a stage, 186.8 um a half, and six columns 88 um of width, so 5 columns is the narrowest plan. It holds 14 or 15 devices a stage, and 16 or more need another floorplan. The row over the halves holds up to six npn13G2V of this size in 74 um and seven in 80 um.

The turned devices alternate between R270 and R90, so neighbours face each other with the same terminal and share one strap. Each strap runs the height of its stage block on Metal2, with copies of the same shape on Metal3 and Metal4 stitched to it by full Via2 and Via3 arrays over each device's emitter span.

| Strap | Width | Net |
|---|---|---|
| anode, between two columns | 8.2 um, over both emitters and the base vias | the stage's anode |
| cathode, between two columns | 5.54 um, over the collector vias | the stage's cathode |
| bus between stage blocks | 4.37 um, inside the devices' ends | the node between the stages |
| return plate under both halves | 16.73 um across the full width | n2 |

Each copy stops 0.6 um (Mn.f) short of any other net's rail on its layer and runs into its own net's rail. So Metal3 stops at 139.4 um under vss's Metal3, except stage 4's cathode copies, which join it, and Metal4 stops there under vdd's Metal4, except stage 1's anode copies, which join it. Above 139.4 um the top row of stage 1 and stage 4 has Metal2 alone, where stage 4's cathode straps reach vss's Metal3 through their stitching. The return plate is one piece 16.73 um tall on each layer, narrower than the 30 um at which metal needs slits (rule Slt.c).

The generator widens each npn13G2's collector strip outside the PCell toward the substrate ring, to the wide-metal space M1.e (0.22 um) from the ring's Metal1, and puts four rows of Via1 over it above the collector contacts, 152 cuts a device against 45 in one row. It widens the base strip the same way and puts two rows of Via1 under it, clear of the cuts in the gaps between the base contacts. Via1 never sits on a contact of the PCell, because Magic keeps one contact type a plane there.

The reverse diodes stand in one row over both halves. Each is turned upright and mirrored against its neighbour, so pairs share a vss plate and a vdd strap. The vss plate covers the device's base bar and the PCell's own emitter Metal2, which ties the emitter to the base, and runs down to 156.26 um, 0.6 um above the halves' straps, where four rows of Via2 join it to vss's Metal3 below 158 um. The vdd strap over the collector bar, 0.6 um from the plate, climbs into vdd's Metal3 and holds Via2 from 160 to 178 um. Each device's Via2 arrays stand apart from its neighbour's, because Magic squares abutting regions separately and would put two cuts too close at the seam.

Each PCell's substrate ring is an Activ ring in pSD with no contacts. The generator puts contacts along every side of every ring and a Metal1 frame over it. The frames of neighbours meet, so all the rings form one mesh, which is tied to vss through Via1 under the last stage's cathode straps. vss is the only net that taps the substrate.

## Wiring resistance

signoff extracts the npn13G2 cells with no wire resistance, so `quellgen build qg_string4` computes the resistance of every strap and via stack from the drawn floorplan and writes it to build/wiring/qg_string4.lib. The file lists each element with its geometry, its resistance at typ, wcs and bcs, and how it was counted, and gives two series resistances in one section for each res corner: wire_forward for the path from vdd through the four stages to vss, and wire_reverse for the path through the reverse diodes. The benches put the one for their direction in series with vdd.

The sheet and cut resistances come from the kit's Magic extraction rules (ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech), whose three variants are the typical, high and low resistance corners. They are room-temperature values, and the kit gives no temperature coefficient, so the wiring at the 125 C corners is not raised.

| res corner | Metal2 to Metal4 | Via1 to Via3 | wire_forward | wire_reverse |
|---|---|---|---|---|
| typ (typ_25, typ_125) | 0.088 ohm/sq | 9 ohm a cut | 0.439 ohm | 0.103 ohm |
| wcs (slow_25) | 0.103 ohm/sq | 20 ohm a cut | 0.582 ohm | 0.208 ohm |
| bcs (leaky_125) | 0.073 ohm/sq | 5 ohm a cut | 0.347 ohm | 0.063 ohm |

The elements are counted in three ways.

| Element | Counted as |
|---|---|
| a block's anode or cathode straps | the integral over the block of the resistance per length of the layers present at each height, times the square of the share of the block's current that passes there: one third of the end-to-end resistance for an even strap fed at one end. The straps end where a copy joins its own net's rail. Where the stitched layers stop below the rail, stage 1's current enters at their top and its Metal4 from the rail's edge is counted whole |
| a stitching array between layers | its cuts' resistance times the square of the share of the current that crosses it: all of it where the current enters or leaves on one freed layer alone, else the share of the layers above |
| a via stack, bus, plate or the reverse row's plates | whole, except the reverse diodes' vss plates along their base bars, which count as straps |

With the emitter tied to the base, the inverse transistor carries nearly all of a string device's anode current through its emitter, so the anode stack is the PCell's 80 emitter cuts a device and the base cuts are left out. In an npn13G2V the model puts three quarters of the current through the base at 0.44 A (a dc operating point at hbt_typ), so its anode stack is the base bar's cuts, and the PCell's emitter cuts are left out. At typ the forward path is 0.293 ohm of straps (stage 1's anode straps 0.018 ohm, the cathode straps of stages 1 to 3 about 0.050 ohm each), 0.064 ohm of return plate, 0.019 ohm of buses, 0.045 ohm of Via1 and 0.019 ohm of stitching.

A second calculation, `python3 src/sheet.py build/wiring/qg_string4.sheet.json` (input written by the build), solves the drawn Metal1 to TopMetal2 of the GDS as resistive sheets on a rectilinear grid of cells up to 1 um, joined by every drawn cut, with each device a stated 7 ohm between its terminal strips (the emitter and collector strips of an npn13G2, the base and collector bars of an npn13G2V) and the vdd and vss rails as ideal nodes across the whole cell. It reports the wiring as the solved resistance less that of the devices alone. tests/wiring.test requires the two to agree within 10% at typ and wcs, and fails when the lumped model takes a doubled sheet resistance, half the cuts, or anode and cathode straps fed from each other's ends.

| Figure | Lumped | Sheet solve | Lumped / solve |
|---|---|---|---|
| wire_forward, typ | 0.439 ohm | 0.414 ohm | 1.061 |
| wire_forward, wcs | 0.582 ohm | 0.566 ohm | 1.028 |
| wire_reverse, typ | 0.103 ohm | 0.104 ohm | 0.986 |
| wire_reverse, wcs | 0.208 ohm | 0.210 ohm | 0.990 |

The lumped forward figure lies above the solve, because it takes every device to carry an equal share, while the sheet's current finds the paths of least resistance.

In the ring the pulse enters the cell at one side, from the kit pad beside it, so the rail metal between that side and the devices is in series too. `bin/quellgen wiring qg_string4` solves the same sheets with each rail's ideal node cut to its first 0.5 um at one edge, on every layer of the rail, and writes build/wiring/qg_string4.left.lib and .right.lib in the form of the lumped library. Left and right are the edges of the cell as drawn, and a pad on the right of the drawn cell is the same placement as a pad on the left of the mirrored cell. The string4_edge bench runs the tlp and dc decks with both and judges the worse (benches/README.md, Wiring fed at one edge).

| Path, res corner | Rails ideal across the cell | Fed at the left edge | Fed at the right edge |
|---|---|---|---|
| forward, typ | 0.414 ohm | 0.525 ohm | 0.498 ohm |
| forward, wcs | 0.566 ohm | 0.715 ohm | 0.673 ohm |
| forward, bcs | 0.320 ohm | 0.405 ohm | 0.387 ohm |
| reverse, typ | 0.104 ohm | 0.213 ohm | 0.212 ohm |
| reverse, wcs | 0.210 ohm | 0.357 ohm | 0.356 ohm |
| reverse, bcs | 0.064 ohm | 0.147 ohm | 0.146 ohm |

Most of the rise over the ideal rails is on vss's side: stage 4's current climbs 16 um of vss's Metal3 to the tabs and then runs along vss's joined layers to the fed edge.

## Figures

The figures below come from `signoff run signoff/quellgen.toml` on this layout (build/signoff/quellgen/spec/values.csv), with the lumped wiring above in series, and pulse_margin_v and rise_k from `signoff sim signoff/quellgen.toml string4_tlp --corner CORNER --at dir=-1,1`. The rows marked one edge come from the string4_edge bench of the same run, with the wiring fed at the left or right edge, and each gives the worse feed with its placement (build/signoff/quellgen/spec/string4_edge/CORNER_dir_DIR/command.log holds both).

| Figure | typ_25 | typ_125 | slow_25 | leaky_125 | Limit |
|---|---|---|---|---|---|
| leak_na, nA | 0.442 | 376 | | 1,048 | 2 cold, 1500 hot |
| sub_na, nA | 0.033 | 24.0 | 0.029 | 25.8 | 1500 |
| vclamp_v at 100 mA, dir 1, V | 3.583 | 3.255 | 3.651 | 3.187 | 4.0 |
| vclamp_v at 100 mA, dir -1, V | 0.989 | 0.913 | 1.021 | 0.886 | 4.0 |
| vpeak_v at 1.33 A, dir 1, V | 6.329 | 6.240 | 6.912 | 5.692 | 6.5, missed at slow_25 |
| vpeak_v at 1.33 A, dir -1, V | 2.577 | 2.577 | 2.996 | 2.246 | 6.5 |
| pulse_margin_v, dir 1, V | 0.671 | 0.760 | 0.088 | 1.308 | 0.2, the search's own row |
| pulse_margin_v, dir -1, V | 1.673 | 1.422 | 1.238 | 1.782 | 0.2, the search's own row |
| vpeak_v one edge, dir 1, V, pad on the left | 6.442 | 6.353 | 7.090 | 5.770 | 6.5, missed at slow_25 |
| vpeak_v one edge, dir 1, V, pad on the right | 6.407 | 6.318 | 7.034 | 5.745 | 6.5, missed at slow_25 |
| vpeak_v one edge, dir -1, V, pad on the left | 2.722 | 2.722 | 3.195 | 2.358 | 6.5 |
| vclamp_v one edge at 100 mA, dir 1, V, pad on the left | 3.591 | 3.263 | 3.665 | 3.193 | 4.0 |
| vclamp_v one edge at 100 mA, dir -1, V, either pad | 1.000 | 0.924 | 1.036 | 0.895 | 4.0 |
| pulse_margin_v one edge, dir 1, V, pad on the left | 0.558 | 0.647 | -0.090 | 1.230 | 0.2, the search's own row |
| pulse_margin_v one edge, dir -1, V, pad on the left | 1.528 | 1.277 | 1.039 | 1.671 | 0.2, the search's own row |
| rise_k, dir 1, K | 182.5 | 179.5 | 197.7 | 164.1 | 433, the search's own row |
| rise_k, dir -1, K | 335.0 | 333.9 | 376.7 | 290.7 | 433, the search's own row |
| margin_v at 1.32 V, 25 and 125 C, V | | | | 5.68 | at least 0.2 |

With vdd positive the reverse diodes carry no current and stand on the rails, so the tlp bench judges them at the pad's voltage. Their base-collector junctions then keep 0.088 V below BVCBO (7.0 V) at slow_25 and 0.67 V at typ_25. Fed at one edge the peak is higher, and at slow_25 they stand 0.090 V past BVCBO with the pad on the left and 0.034 V past it with the pad on the right, while they keep 0.56 V at typ_25. The SG13G2 process specification, section 3.1, gives BVCBO at 0.1 uA on an emitter of 0.12 x 1 um2, and the four devices hold 160 um2, so they reach 0.1 uA somewhat lower. The slow_25 margin is also smaller than the 10% by which the lumped wiring may stand off the sheet solve (0.06 V), so review:string4:reverse_breakdown stays listed. With vss positive the least margin is on a string device's base-collector junction, which takes most of the reverse peak because the collector-substrate junctions pull the inner nodes toward vss.

At the rail the headroom is set by the reverse diodes' base-collector junctions, which stand at 1.32 V against BVCBO 7.0 V. Their collectors also sit 1.32 V above their emitters, but a device whose base is tied to its emitter is judged on its base-collector junction, because BVCEO is an open-base rating and section 3.1 gives no BVCES. The string's own junctions are all forward-biased at the rail.

At 25 C the substrate current is mostly ngspice's GMIN (1e-12 S across each junction), and about 5% of the leakage is too. Both read high.

The tlp bench is only a simulation and claims no robustness. During the 100 ns plateau with vdd positive the string's devices heat by about 200 K, to a junction temperature near 225 C at the 25 C corners, and with vss positive the four npn13G2V by up to 377 K, both beyond the model's stated range of -40 to 125 C. The peak itself comes at the end of the rising edge, before they heat. The kit's model puts each npn13G2V's thermal resistance at 421 K/W.

## Reverse diode

With vdd positive the reverse diode's junctions stand at the forward peak, up to 6.9 V, above an npn13G2's BVCBO (3.8 V), and two npn13G2 in series do not share a fast edge evenly. The probe `tclsh tests/cases/review/reverse_options.tcl` (run by `make review`) drives the 1.33 A pulse with vss positive into each option with a 0.1 ohm wire, and the forward pulse into the ideal string with the option across the rails, at every corner.

| Option | Converges with vss positive | Peak with vss positive, slow_25 | Rise, slow_25 | Reverse voltage with vdd positive, slow_25, 0.45 ohm | Outlines |
|---|---|---|---|---|---|
| 9 npn13G2, Nx = 10 (release 0.1) | yes | 2.19 V | 433 K | 6.74 V against BVCBO 3.8 V | 1,494 um2 |
| 3 npn13G2V, Nx = 8, le = 5 um | yes | 3.69 V | 662 K | 6.74 V against 7.0 V | 810 um2 |
| 4 npn13G2V, Nx = 8, le = 5 um | yes | 2.85 V | 377 K | 6.74 V against 7.0 V | 1,081 um2 |
| 4 npn13G2V, Nx = 4, le = 5 um | yes | 5.35 V | 1,341 K | 6.74 V against 7.0 V | 661 um2 |
| 9 npn13G2 collector-substrate junctions (collector, base and emitter on vdd) | yes | 170 V | | 6.74 V, no rating in section 3.1 | 1,494 um2 |

The collector-substrate option cannot carry the pulse in the model, whose substrate lead holds 1.3 kOhm a device (300 + 100 Nx ohm), so 9 devices hold the rail at 170 V and 100 still at 18 V. An npn13G2V of Nx = 8 and le = 5 um, the PCell's largest Nx and the deck's longest emitter (rules npn13G2V.a and .b), gives the most emitter in the least area, and two of them abort at slow_25. Three converge but heat by 662 K in the model, so the search takes the heating as a row of its own (Sizing) and chooses four, which heat less than release 0.1's nine npn13G2.

## Sizing

The sizes are the choice of the search, `bin/quellgen search qg_string4` (the project README, Search), over the space in cells/qg_string4/qg_string4.space. Beside the locked rows the search judges two rows of its own at the points of the pulse row: pulse_margin_v at least 0.2 V, and no device heating by more than 433 K, release 0.1's nine npn13G2 at slow_25, the most that the plan's sizing accepted. No candidate meets the pulse peak with vdd positive or its margin at slow_25, so the search chooses the nearest: 15 devices a stage of Nx = 10 with the emitter tied, which misses those two rows at slow_25 in direction 1 and nothing else, and 4 reverse diodes, the fewest that also keep the heating row.

Of the 140 candidates, 80 are refused by the floorplan: the 70 with a floating emitter, because the straps cover the PCell's own emitter metal, and the 10 of 16 devices a stage, 88 um wide. Twelve abort with 'timestep too small' at every retry step, every candidate with 2 reverse diodes, whose two npn13G2V heat until the run stops at about 19 ns at slow_25 with vss positive. The other 48 run to the end, and every one misses the pulse peak with vdd positive at slow_25.

| Devices a stage | Nx | Reverse diodes | npn13G2 and npn13G2V emitters | Points missed | pulse_margin_v, slow_25, dir 1 |
|---|---|---|---|---|---|
| 13 | 10 | 4 | 520 + 32 | 4 | -0.318 V |
| 14 | 10 | 4 | 560 + 32 | 4 | -0.101 V |
| 15 | 8 | 4 | 480 + 32 | 4 | -0.436 V |
| 15 | 10 | 3 | 600 + 24 | 6 (the heating too) | 0.087 V |
| 15 | 10 | 4 | 600 + 32 | 2, chosen | 0.087 V |
| 15 | 10 | 5 | 600 + 40 | 2 | 0.087 V |
| 15 | 10 | 6 | 600 + 48 | 2 | 0.087 V |

The figures come from `make search` on this release (build/search/qg_string4.csv), on the schematic's netlist with each candidate's own wiring.

The convergence sweep, `tclsh tests/all.tcl convergence.test`, runs the dc and tlp benches on the schematic's netlist over a wider range, M = 12 to 24 devices a stage, at every corner and in both directions, with the drawn cell's wiring (build/tests/convergence.txt). It shows how far the peak is from the limit at any size, and every run ends.

| M | vpeak dir 1, slow_25 | vpeak dir 1, leaky_125 | leak_na, leaky_125 |
|---|---|---|---|
| 12 | 7.52 V | 6.14 V | 839 nA |
| 14 | 7.09 V | 5.82 V | 979 nA |
| 15 | 6.91 V | 5.69 V | 1048 nA |
| 16 | 6.76 V | 5.58 V | 1118 nA |
| 18 | 6.50 V | 5.39 V | 1257 nA |
| 20 | 6.30 V | 5.23 V | 1397 nA |
| 21 | 6.21 V | 5.16 V | 1466 nA |
| 22 | 6.13 V | 5.10 V | 1536 nA |

More devices a stage lower the peak by about 0.15 V a device near M = 15. With this wiring, 20 or 21 devices a stage would meet every row, the peak with its 2% margin and the hot leakage (1,500 nA) alike, but the floorplan holds at most 15 in the 80 um pitch, and 22 or more exceed the hot leakage limit. The emitter is tied to the base. The plan's probes give 7.3 V against 5.6 V at 1.33 A for a floating emitter at M = 16, because the inverse transistor carries the current that a bare base-collector junction cannot.

## Checks

`make` builds the cell and prints signoff's verdict on its drawn checks. `make test` runs the tests and the whole sign-off.

| Check | Result |
|---|---|
| drc (the kit's KLayout deck with its extra rules, density not judged on a cell) | no violation |
| lvs | 64 devices and 4 ports match |
| lef | size, site, pins and cover |
| original | differs from all 168 kit cells |
| spec width and height | 74 um, 180 um |
| spec leakage, substrate, vclamp and headroom rows | met at every corner |
| spec vpeak row | met with vss positive, and with vdd positive but at slow_25 (listed in signoff/pending) |
| edge rows (vpeak and vclamp fed at one edge, the project's own) | vclamp met everywhere, vpeak met in both placements but at slow_25 with vdd positive (listed in signoff/pending) |
| ring segment | between kit pads and fillers in both flips (tests/segment.test) |
| wiring | lumped against the sheet solve within 10% (tests/wiring.test) |
