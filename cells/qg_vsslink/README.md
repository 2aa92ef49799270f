# qg_vsslink

qg_vsslink links the core ground vss to the I/O ground iovss with back-to-back diodes, after the thesis *ESD protection circuit design for SiGe processes*, section 3.1 (Fig. 3.1). The grounds stay apart in normal operation, and a pulse between them is carried in either direction. Each diode is the base-collector junction of an npn13G2 with its emitter tied to its base.

| Parameter | Value | Where it is set |
|---|---|---|
| diodes from vss into iovss (QF) | 10 npn13G2, Nx = 10, base and emitter on vss, collector on iovss | cells/qg_vsslink/qg_vsslink.sch |
| diodes from iovss into vss (QR) | 10 npn13G2, Nx = 10, base and emitter on iovss, collector on vss | cells/qg_vsslink/qg_vsslink.sch |
| substrate | vss | every substrate pin and tap |
| size | 74 x 180 um, 13,320 um2 | floorplan, from the schematic |
| npn13G2 emitters | 200 | 20 devices of 10 emitters |

The schematic is written by `bin/quellgen schematic qg_vsslink -stages 0 -devices 10 -nx 10 -emitter tied`, the choice of `bin/quellgen search qg_vsslink` (Sizing below), and the layout is drawn by the same generator as qg_string4 from its netlist. The clamp, pulse and headroom rows hold at every corner. The leakage rows miss with iovss below vss, as explained under Substrate, and are listed in signoff/pending.

## Ports

| Port | Use | Layers in the cell |
|---|---|---|
| vss | core ground, anode of QF, cathode of QR, substrate | Metal3 at 140 to 158 um, Metal4 at 162.2 to 178 um, Metal5 and TopMetal1 at 160 to 178 um |
| iovss | I/O ground, cathode of QF, anode of QR | Metal3 to TopMetal1 at 7 to 32.5, 34.5 to 60 and 126 to 134 um, TopMetal2 inside them |
| vdd | core supply, passes through | the kit's vdd rail heights on Metal3 to TopMetal1 |
| iovdd | I/O supply, passes through | the kit's iovdd rail heights on Metal3 to TopMetal2 |

The rails cross the full width at the heights of the kit's sg13g2_Filler200, so the cell abuts the kit's pads and fillers. The diodes reach the rails through Via2 onto Metal3: vss at 140 to 158 um and iovss at 126 to 134 um.

The cell joins every layer of vdd, vss and iovss inside its frame, as the kit's power pads do, so that a pulse entering beside one pad spreads on the thick top layers. Each iovss band holds Via3, Via4, TopVia1 and TopVia2 arrays across the width (over the band at 126 to 134 um, 2,601 Via3, 2,601 Via4, 774 TopVia1 and 72 TopVia2). vdd and vss get the Via4 and TopVia1 arrays and the seven Metal4 tabs over Metal3 stubs that qg_string4 draws (qg_string4 cell notes, Ports), 484 Via3 for vss and 363 for vdd.

## Substrate

Only vss taps the substrate in the cell. Every device's substrate ring carries contacts and a Metal1 frame, the frames of all 20 devices meet, and the mesh is tied to vss through Via1 under QR's vss straps. vss is chosen because qg_string4 and the core's standard cells tie the substrate to vss too.

Note that in a ring of the kit's cells both grounds are also joined through the substrate, because the kit's fillers and pads tap it on vss and on iovss. The link's own separation of the grounds is judged on the cell alone by signoff lvs, and the ring-segment check expects vss and iovss as one net in a segment of kit cells.

With vss on the substrate, each QF collector on iovss forms a collector-substrate junction from vss to iovss, in parallel with QF. With iovss 0.3 V below vss that junction is forward-biased, and it carries far more current than the diodes themselves. The probe tests/cases/review/link_substrate.tcl (run by `make review`) gives the leakage of ten diodes each way with ideal wires.

| Variant | typ_25, -0.3 V | typ_25, +0.3 V | typ_125, -0.3 V | leaky_125, -0.3 V | leaky_125, +0.3 V |
|---|---|---|---|---|---|
| as drawn, substrate on vss | 3.80 nA | 0.284 nA | 23,900 nA | 23,900 nA | 304 nA |
| substrate on iovss | 0.284 nA | 3.80 nA | 246 nA | 717 nA | 23,900 nA |
| QF as base-emitter diodes, collector on vss | 0.098 nA | 0.280 nA | 199 nA | 246 nA | 299 nA |

Tapping iovss instead only moves the miss to the other offset. The third variant keeps every collector on vss, so no collector-substrate junction is ever forward-biased, and it meets both leakage rows. Its base-emitter junctions, however, are reverse-biased by QR's clamp voltage whenever iovss is driven positive, which is 0.84 to 0.97 V at 100 mA against a BVEBO of 1.0 V, and 1.76 to 2.34 V under the pulse. Reverse emitter-base stress raises an HBT's base current, so each such event would raise the leakage. The cell keeps the base-collector diodes of the thesis, and the choice is left open in signoff/pending.

## Floorplan

QF fills the left half and QR the right half, each in 5 columns of turned devices and 2 rows, so both halves run from 113.65 to 160.35 um. That span is centred on the 6 um gap between iovss's Metal3 at 126 to 134 um and vss's Metal3 at 140 to 158 um, so that every strap reaches both grounds' windows within one row. Neighbouring columns are mirrored and share a strap, as in qg_string4, and the two halves meet on iovss straps across the 0.6 um gap. The width is the same as qg_string4's: 2 x 0.66 um of side margin, 2 x 35.55 um of devices and the gap, 73.02 um up to 74 whole sites. Fewer columns would narrow the cell but move the rows away from the two windows.

## Wiring resistance

`quellgen build qg_vsslink` writes the resistance of the straps and via stacks to build/wiring/qg_vsslink.lib, in the form described for qg_string4. wire_forward is the path through QF (vss into iovss) and wire_reverse the path through QR. A strap carries its half's whole current along the longest stretch of the block that its net's Metal3 windows do not cover (26.4 um for both nets), and counts half of that stretch's resistance.

| res corner | wire_forward | wire_reverse |
|---|---|---|
| typ | 0.210 ohm | 0.210 ohm |
| wcs | 0.320 ohm | 0.320 ohm |
| bcs | 0.155 ohm | 0.155 ohm |

Magic squares two abutting via regions as one array, which can hold a column of cuts more than the two counted apart, so the Via2 stacks are counted on the safe side (340 cuts to iovss in the left half against 374 drawn). tests/link.test compares the left half's vss straps with a hand calculation and the outer column's 68 Via2 cuts with the drawn GDS.

The sheet solve of the drawn metal (`python3 src/sheet.py build/wiring/qg_vsslink.sheet.json --feed band,left,right`, described for qg_string4) runs between vss and iovss. With the rails ideal across the cell it gives about half the lumped figure, which the benches of the locked rows carry. `bin/quellgen wiring qg_vsslink` writes the figures fed at one edge to build/wiring/qg_vsslink.left.lib and .right.lib for the vsslink_edge bench. QF sits in the left half and QR in the right, so the half away from the pad is the worse one in each direction.

| Path, res corner | Rails ideal across the cell | Fed at the left edge | Fed at the right edge |
|---|---|---|---|
| forward (QF), typ | 0.109 ohm | 0.162 ohm | 0.245 ohm |
| forward (QF), wcs | 0.200 ohm | 0.272 ohm | 0.389 ohm |
| forward (QF), bcs | 0.071 ohm | 0.111 ohm | 0.172 ohm |
| reverse (QR), typ | 0.110 ohm | 0.246 ohm | 0.163 ohm |
| reverse (QR), wcs | 0.203 ohm | 0.392 ohm | 0.275 ohm |
| reverse (QR), bcs | 0.071 ohm | 0.173 ohm | 0.111 ohm |

## Figures

The figures below come from `signoff run signoff/quellgen.toml` on this layout (build/signoff/quellgen/spec/values.csv), with the lumped wiring in series. The rows marked one edge come from the vsslink_edge bench of the same run, with the worse of the two feeds, which is the pad beside the half that does not conduct. voff is v(iovss) - v(vss). dir 1 forces current from vss into iovss.

| Figure | typ_25 | typ_125 | slow_25 | leaky_125 | Limit |
|---|---|---|---|---|---|
| leak_na at voff = -0.3 V, nA | 3.80 | 23,854 | | 23,915 | 2 cold, 1500 hot, missed |
| leak_na at voff = +0.3 V, nA | 0.284 | 246 | | 304 | 2 cold, 1500 hot |
| vclamp_v at 100 mA, dir 1, V | 0.938 | 0.861 | 0.966 | 0.837 | 1.5 |
| vclamp_v at 100 mA, dir -1, V | 0.939 | 0.862 | 0.967 | 0.839 | 1.5 |
| vpeak_v at 1.33 A, dir 1, V | 2.004 | 2.007 | 2.339 | 1.766 | 2.5 |
| vpeak_v at 1.33 A, dir -1, V | 2.000 | 2.004 | 2.335 | 1.763 | 2.5 |
| vpeak_v one edge, dir 1, V, pad on the right | 2.051 | 2.054 | 2.430 | 1.788 | 2.5 |
| vpeak_v one edge, dir -1, V, pad on the left | 2.049 | 2.052 | 2.431 | 1.786 | 2.5 |
| vclamp_v one edge at 100 mA, dir 1, V, pad on the right | 0.942 | 0.865 | 0.973 | 0.839 | 1.5 |
| vclamp_v one edge at 100 mA, dir -1, V, pad on the left | 0.942 | 0.866 | 0.974 | 0.841 | 1.5 |
| pulse_margin_v one edge, either dir, V, pad beside the half that does not conduct | 1.749 | 1.746 | 1.369 | 2.012 | 0.2, the search's own row |
| margin_v at 0.3 V offset, 25 and 125 C, V | | | | 3.50 | at least 0.2 |

The headroom is set by the base-collector junctions of the diodes that are off, which stand at 0.3 V against BVCBO 3.8 V (SG13G2 process specification, section 3.1). The ground offsets are the locked leakage rows' voff values. The collector-substrate junctions have no rating in that section and are not judged.

The tlp bench is only a simulation and claims no robustness. Ten devices each way is one more than the nine that the self-heating probe of qg_string4's reverse diodes (the same device and pulse, qg_string4 cell notes, Sizing) needs to converge at every corner, and it leaves 0.16 V of the pulse budget at slow_25, 0.07 V when the pulse enters at one edge.

## Sizing

The sizes are the choice of the search, `bin/quellgen search qg_vsslink` (the project README, Search), over 8 to 12 devices each way, Nx = 8 and 10, with the emitter tied or floating (cells/qg_vsslink/qg_vsslink.space). No candidate meets the leakage rows at voff = -0.3 V, so the search chooses the nearest. Of the 20 candidates, 11 abort with 'timestep too small' in the tlp bench: every candidate with 8 devices each way or 9 of Nx = 8, and 8 of the 10 with a floating emitter. The other 9 ran to the end.

| Devices each way | Nx | Emitter | Emitters | leak_na at leaky_125, voff = -0.3 V | Points missed |
|---|---|---|---|---|---|
| 10 | 8 | tied | 160 | 20,909 | 5 (vpeak too) |
| 11 | 8 | tied | 176 | 22,999 | 5 (vpeak too) |
| 9 | 10 | tied | 180 | 21,524 | 5 (vpeak too) |
| 12 | 8 | tied | 192 | 25,089 | 5 (vpeak too) |
| 10 | 10 | tied | 200 | 23,915 | 3, chosen |
| 11 | 10 | tied | 220 | 26,305 | 3 |
| 11 | 10 | floating | 220 | 25,996 | 11 (vpeak too) |
| 12 | 10 | tied | 240 | 28,696 | 3 |
| 12 | 10 | floating | 240 | 28,359 | 11 (vpeak too) |

Every one misses the leakage rows at their three points with iovss below vss. The smaller ones also miss the pulse peak with the search's 2% margin (2.45 V), so 10 devices each way of Nx = 10 is the nearest. The figures come from `make search` on this release (build/search/qg_vsslink.csv).

## Checks

| Check | Result |
|---|---|
| drc (the kit's KLayout deck, density not judged on a cell) | no violation |
| lvs | 20 devices and 4 ports match, vss and iovss apart |
| lef | size, site, pins and cover |
| original | differs from every kit cell |
| spec width and height | 74 um, 180 um |
| spec vclamp, vpeak and headroom rows | met at every corner |
| edge rows (vpeak and vclamp fed at one edge, the project's own) | met at every corner in both placements |
| spec leakage rows | met at voff = +0.3 V, missed at -0.3 V (listed in signoff/pending) |
| ring segment | between kit pads and fillers in both flips (tests/segment.test) |
