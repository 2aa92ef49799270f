# qg_string4

qg_string4 is the conventional forward diode string of the thesis *ESD protection circuit design for SiGe processes*, section 4.1 (Fig. 4.2), mapped onto SG13G2. Each diode is the base-collector junction of an npn13G2 with its emitter tied to its base, anode on the base and cathode on the collector. Four stages in series clamp vdd to vss. Nine more npn13G2, with base and emitter on vss and collector on vdd, carry a pulse of the other polarity, because with vss positive every string diode is reverse-biased.

| Parameter | Value | Where it is set |
|---|---|---|
| stages | 4 | cells/qg_string4/qg_string4.sch |
| devices a stage | 15 npn13G2, Nx = 10 | cells/qg_string4/qg_string4.sch |
| emitter connection | tied to the base | cells/qg_string4/qg_string4.sch |
| reverse diodes | 9 npn13G2, Nx = 10, emitter tied to the base | cells/qg_string4/qg_string4.sch |
| size | 74 x 180 um, 13,320 um2 | floorplan, from the schematic |
| npn13G2 emitters | 690 | 69 devices of 10 emitters |

The schematic is written by `bin/quellgen schematic qg_string4 -stages 4 -devices 15 -reverse 9 -nx 10 -emitter tied` and is the source of truth for the layout, which reads device counts, sizes and nets from its netlist. The sizes are the choice of `bin/quellgen search qg_string4`, described under Sizing. Every row of the specification holds at every corner except the pulse peak with vdd positive, which the wiring's resistance puts 0.8 to 2.8 V over its limit. That row is listed in signoff/pending.

The deck caps npn13G2 at 4,000 emitters a chip (rule npn13G2.bR), so a chip holds at most five qg_string4.

## Ports

| Port | Use | Layers in the cell |
|---|---|---|
| vdd | core supply, clamp anode | Metal3 at 160 to 178 um, Metal4 at 140 to 155.8 um, Metal5 and TopMetal1 at 140 to 158 um |
| vss | core ground, clamp cathode, substrate | Metal3 at 140 to 158 um, Metal4 at 162.2 to 178 um, Metal5 and TopMetal1 at 160 to 178 um |
| iovdd | I/O supply, passes through | the kit's iovdd rail heights on Metal3 to TopMetal2 |
| iovss | I/O ground, passes through | the kit's iovss rail heights on Metal3 to TopMetal2 |

Every rail crosses the full width at the heights of the kit's sg13g2_Filler200, so the cell abuts the kit's pads and fillers. The pieces of one rail on different layers are not joined inside the cell, as in the kit's fillers. The power pads of the ring join them, so place the clamp beside a kit pad: the figures below do not include the Metal3 rail between the cell and the pad that joins the upper metals. The string reaches the ring through Via2 onto Metal3 only, where Metal3 carries the strap's own net: vdd at 160 to 178 um over both rows of reverse diodes, and vss at 140 to 158 um over stage 4 and the reverse diodes' vss straps.

## Floorplan

The kit's PCell draws an npn13G2 of Nx = 10 in an outline of 23.35 x 7.11 um (166 um2), with its terminals as three strips along its length. The cell has 69 such devices, 11,455 um2 of outlines in a frame of at most 80 x 180 um (14,400 um2). Three floorplans were worked through.

| Floorplan | Width | Height | Result |
|---|---|---|---|
| one column a stage and one for the reverse diode, devices flat | 5 x 23.35 = 116.75 um | 15 x 7.11 = 106.7 um | too wide (design review C1) |
| full-width rows of three flat devices, stages stacked from vdd down | 3 x 23.35 = 70.05 um plus straps | 21 x 7.11 = 149.3 um | fits, but the vss end lies about 110 um below the vss rail |
| folded, devices turned upright, two stages down the left half and two up the right half | 74 um | 140.1 um a half, with a row of reverse diodes over each half | drawn |

The straight stack fits, but it cannot be wired. Metal3 and every layer above it carry rails over almost the whole height, so the return from the stack's far end to the rail must run on Metal1 and Metal2 in the 9 um left beside the devices. At 0.103 ohm a square, 110 um of Metal2 4.5 um wide is 2.5 ohm, or 3.4 V at 1.33 A, which is half of the 6.5 V pulse budget.

The folded plan brings both ends of the string to the top of the cell, where the rails are. Each half holds two stage blocks, and each block is 5 columns of turned devices in 3 rows.

| Quantity | Arithmetic | Value |
|---|---|---|
| devices a stage | 5 columns x 3 rows | 15 slots |
| half width | 5 x 7.11 um | 35.55 um |
| half height | 2 stages x 3 rows x 23.35 um | 140.1 um |
| side margin | filler NWell overhang 0.62 + NW.f 0.24 - ring inset 0.2 | 0.66 um |
| gap between halves | Mn.f, for Metal2 wider than 10 um | 0.6 um |
| width | 2 x 0.66 + 2 x 35.55 + 0.6 = 73.02, up to whole sites | 74 um |
| halves | top where the left row keeps 4 rows of Via2 under vss's Metal3 | 13.735 to 153.835 um |
| reverse diodes | a row of 5 turned devices over the left half and 4 over the right | 153.835 to 177.185 um |

Four columns would need 4 rows a stage, 186.8 um a half, and six columns 88 um of width, so 5 columns is the narrowest plan. It holds 14 or 15 devices a stage. Sixteen devices a stage fit in neither shape of this plan, so a size of 16 or more needs another floorplan, for example devices of smaller Nx.

The turned devices alternate between R270 and R90, so neighbours face each other with the same terminal and share one strap. Each strap runs the height of its stage block on Metal2.

| Strap | Width | Net |
|---|---|---|
| anode, between two columns | 8.2 um, over both emitters and the base vias | the stage's anode |
| cathode, between two columns | 5.54 um, over the collector vias | the stage's cathode |
| bus between stage blocks | 4.37 um, inside the devices' ends | the node between the stages |
| return plate under both halves | 14.9 um across the full width | n2 |

The return plate is one piece 14.9 um tall, narrower than the 30 um at which Metal2 needs slits (rule Slt.c). Via1 never sits on a contact of the PCell, because Magic keeps one contact type a plane and the later one would replace the earlier one. The base vias therefore sit in the gaps between the base contacts, and the collector vias in a row above the collector contacts.

The reverse diodes are turned the other way from the stage row beneath them (R90 where that row has R270). The left row's vdd straps therefore stand on stage 1's anode straps and continue them, and stage 1 takes vdd through the left row's Via2. The right row's vss straps stand on stage 4's cathode straps. Straps of different nets never meet across a row boundary, because a strap that does not join stops at the end of the emitter, 2.4 um inside the device. Both halves end at 153.835 um, so that the left row's vss straps keep four rows of Via2 at the wide spacing of large arrays under the top of vss's Metal3: 158 - 2 x 0.05 (Metal2 endcap, Vn.c1) - (2 x 0.005 + 4 x 0.19 + 3 x 0.29) - 2.425 (the device's end margin) = 153.835 um. The floorplan needs a full left row, and refuses fewer than 5 or more than 10 reverse diodes.

Each PCell's substrate ring is an Activ ring in pSD with no contacts. The generator puts contacts along every side of every ring and a Metal1 frame over it. The frames of neighbours meet, so all the rings form one mesh, which is tied to vss through Via1 under the last stage's cathode straps, below the Via2 window. vss is the only net that taps the substrate.

## Wiring resistance

signoff extracts the npn13G2 cells with no wire resistance, so `quellgen build qg_string4` computes the resistance of every strap and via stack from the drawn floorplan and writes it to build/wiring/qg_string4.lib. The file lists each element with its geometry and resistance, and gives two series resistances in one section for each res corner: wire_forward for the path from vdd through the four stages to vss, and wire_reverse for the path through the reverse diodes. The benches put the one for their direction in series with vdd.

The sheet and cut resistances come from the kit's Magic extraction rules (ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech), whose three variants are the typical, high and low resistance corners. The tech LEF gives the high values. They are room-temperature values, and the kit gives no temperature coefficient, so the wiring at the 125 C corners is not raised.

| res corner | Metal2 | Via1, Via2 | wire_forward | wire_reverse |
|---|---|---|---|---|
| typ (typ_25, typ_125) | 0.088 ohm/sq | 9 ohm a cut | 1.965 ohm | 0.126 ohm |
| wcs (slow_25) | 0.103 ohm/sq | 20 ohm a cut | 2.423 ohm | 0.208 ohm |
| bcs (leaky_125) | 0.073 ohm/sq | 5 ohm a cut | 1.598 ohm | 0.089 ohm |

A strap that feeds or collects its devices evenly along its length counts half of its end-to-end resistance, which is the drop at its far end. A via stack counts its cuts as Magic squares them into each via region, with the wider 0.29 um spacing where an array is four cuts or more each way (rules V1.b1 and Vn.b1). With the emitter tied to the base, the inverse transistor carries nearly all of the anode current through the emitter, so the anode stack is the PCell's 80 emitter cuts a device and the base cuts are left out.

At typ the forward path is 0.37 ohm of straps a stage (0.15 ohm of anode straps and 0.22 ohm of cathode straps, each 70 um long), 0.21 ohm of return plate, 0.06 ohm of buses, 0.09 ohm for stage 1's feed through the left row, and 0.12 ohm of cuts. tests/wiring.test compares one strap and one via stack with a hand calculation, and one collector row's 45 cuts with the drawn GDS.

## Figures

The figures below come from `signoff run signoff/quellgen.toml` on this layout (build/signoff/quellgen/spec/values.csv), with the wiring above in series.

| Figure | typ_25 | typ_125 | slow_25 | leaky_125 | Limit |
|---|---|---|---|---|---|
| leak_na, nA | 0.460 | 377 | | 1049 | 2 cold, 1500 hot |
| sub_na, nA | 0.039 | 25.2 | 0.035 | 27.0 | 1500 |
| vclamp_v at 100 mA, dir 1, V | 3.735 | 3.407 | 3.835 | 3.312 | 4.0 |
| vclamp_v at 100 mA, dir -1, V | 0.939 | 0.864 | 0.966 | 0.841 | 4.0 |
| vpeak_v at 1.33 A, dir 1, V | 8.341 | 8.252 | 9.338 | 7.346 | 6.5, missed |
| vpeak_v at 1.33 A, dir -1, V | 1.995 | 2.011 | 2.334 | 1.757 | 6.5 |
| margin_v at 1.32 V, 25 and 125 C, V | | | | 2.48 | at least 0.2 |

With vdd positive, the reverse diodes' base-collector junctions stand at the clamp voltage: 3.84 V at 100 mA at slow_25, against a BVCBO of 3.8 V, and up to 9.3 V under the pulse, beyond the model's vbc_max of 5.1 V. The VBIC model has weak avalanche only, so the benches do not show these junctions breaking down or sharing the pulse. A reverse diode of npn13G2V (BVCBO 7.0 V) would avoid it and needs another floorplan. This is listed in signoff/pending.

At the rail the headroom is set by the reverse diodes' base-collector junctions, which stand at 1.32 V against BVCBO 3.8 V. Their collectors also sit 1.32 V above their emitters, which BVCEO (1.4 V) would leave only 0.08 V. BVCEO is an open-base rating, and a device whose base is tied to its emitter is judged on its base-collector junction, because the SG13G2 process specification, section 3.1, gives no BVCES. The string's own junctions are all forward-biased at the rail.

At 25 C the substrate current is mostly ngspice's GMIN (1e-12 S across each junction), and about 5% of the leakage is too. Both read high.

The tlp bench is only a simulation and claims no robustness. During the 100 ns plateau the string's devices heat by about 180 K, to a junction temperature near 207 C at the 25 C corners, which is beyond the model's stated range of -40 to 125 C. The peak itself comes at the end of the rising edge, before they heat.

## Sizing

The sizes are the choice of the search, `bin/quellgen search qg_string4` (the project README, Search), over the space in cells/qg_string4/qg_string4.space. No candidate meets the pulse peak with vdd positive, so the search chooses the nearest: 15 devices a stage of Nx = 10 with the emitter tied, which misses that row at its four dir 1 points and no other, and 9 reverse diodes, because 9 and 10 miss the same points by the same whole percent and 9 need fewer emitters.

Of the 84 candidates, 36 are refused by the floorplan (16 devices a stage are 88 um wide, and 10 to 12 devices a stage take 4 columns, whose rows above the halves hold at most 8 reverse diodes), and 41 abort with 'timestep too small'. Of these, 39 stop in the tlp bench (38 of them with vss positive, as the reverse diodes heat), among them every candidate with a floating emitter or 8 reverse diodes, and 2 stop in the dc bench's operating point at leaky_125 (13 devices a stage of Nx = 10 with 9 reverse diodes, and 15 of Nx = 8 with 10). The 7 that ran to the end all miss the pulse peak with vdd positive at slow_25.

| Devices a stage | Nx | Reverse diodes | Emitters | vpeak dir 1 at slow_25 | Points missed |
|---|---|---|---|---|---|
| 13 | 8 | 10 | 496 | 9.97 V | 5 (vclamp too) |
| 14 | 8 | 10 | 528 | 9.68 V | 4 |
| 13 | 10 | 10 | 620 | 9.75 V | 4 |
| 14 | 10 | 9 | 650 | 9.53 V | 4 |
| 14 | 10 | 10 | 660 | 9.53 V | 4 |
| 15 | 10 | 9 | 690 | 9.34 V | 4, chosen |
| 15 | 10 | 10 | 700 | 9.34 V | 4 |

The figures come from `make search` on this release (build/search/qg_string4.csv), on the schematic's netlist with each candidate's own wiring.

The convergence sweep, `tclsh tests/all.tcl convergence.test`, runs the dc and tlp benches on the schematic's netlist over a wider range, M = 12 to 24 devices a stage, at every corner and in both directions, with the drawn cell's wiring (build/tests/convergence.txt). It shows how far the peak is from the limit at any size.

| M | vpeak dir 1, slow_25 | vpeak dir 1, leaky_125 | leak_na, leaky_125 |
|---|---|---|---|
| 12 | 9.94 V | 7.79 V | 841 nA |
| 14 | 9.51 V | 7.47 V | 980 nA |
| 15 | 9.34 V | 7.35 V | 1050 nA |
| 16 | 9.19 V | 7.23 V | 1120 nA |
| 20 | 8.73 V | 6.88 V | 1398 nA |
| 21 | 8.64 V | 6.82 V | 1468 nA |
| 22 | 8.56 V | 6.75 V | 1538 nA |
| 24 | 8.42 V | 6.65 V | 1677 nA |

No size meets the pulse peak with vdd positive. With ideal wires (the tlp deck with wire_forward at 1 mOhm on the extracted cell) 15 devices a stage give 6.15 V at slow_25, which leaves 0.35 V, or 0.26 ohm at 1.33 A, for the whole path. One stage's straps alone are 0.43 ohm at the high resistance corner, because Metal3 and every layer above it carry the ring's rails over almost the whole height and the straps must run on Metal2 for 70 um a stage. More devices a stage lower the peak by about 0.15 V a device, but the floorplan holds at most 15, and 22 or more exceed the hot leakage limit. The layout is therefore kept at 15 devices a stage, the largest that fits, and the row is listed in signoff/pending with its figures. The leakage and substrate rows hold at every size up to 21.

The emitter is tied to the base. The plan's probes give 7.3 V against 5.6 V at 1.33 A for a floating emitter at M = 16, because the inverse transistor carries the current that a bare base-collector junction cannot.

The reverse diode is sized by its self-heating, not by its clamp voltage. The kit's model gives each device a thermal resistance of 1430 K/W at Nx = 10, and with 3 reverse diodes (0.44 A each) the tlp bench stopped with 'timestep too small' at about 3.4 ns at every corner, as the devices heated by hundreds of kelvin. The floorplan therefore tops each half with a row of up to 5, which keeps the cell at 74 x 180 um. The probe tests/cases/review/reverse_count.tcl (run by `make review`) drives the pulse into n devices with 0.3 ohm in series at every corner.

| Corner | 8 devices | 9 devices | 10 devices |
|---|---|---|---|
| typ_25 | 2.37 V, 466 K | 2.23 V, 384 K | 2.12 V, 325 K |
| typ_125 | 2.41 V, 477 K | 2.24 V, 388 K | 2.13 V, 326 K |
| slow_25 | aborted at 33 ns | 2.46 V, 433 K | 2.31 V, 363 K |
| leaky_125 | 2.14 V, 410 K | 2.04 V, 339 K | 1.96 V, 288 K |

Each entry is the peak voltage and the largest rise of a device's temperature above the corner's. Nine devices are the fewest that converge at every corner, and the search finds the same with the cell's own wiring: every candidate with 8 reverse diodes aborts. The 9 devices heat by up to about 430 K, far beyond the model's range of -40 to 125 C, so the figure says only that the simulation converges.

## Checks

`make` builds the cell and prints signoff's verdict on its drawn checks. `make test` runs the tests and the whole sign-off.

| Check | Result |
|---|---|
| drc (the kit's KLayout deck, density not judged on a cell) | no violation |
| lvs | 69 devices and 4 ports match |
| lef | size, site, pins and cover |
| original | differs from all 168 kit cells |
| spec width and height | 74 um, 180 um |
| spec leakage, substrate, vclamp and headroom rows | met at every corner |
| spec vpeak row | met with vss positive, missed with vdd positive (listed in signoff/pending) |
| ring segment | between kit pads and fillers in both flips (tests/segment.test) |
