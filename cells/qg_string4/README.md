# qg_string4

qg_string4 is the conventional forward diode string of the thesis *ESD protection circuit design for SiGe processes*, section 4.1 (Fig. 4.2), mapped onto SG13G2. Each diode is the base-collector junction of an npn13G2 with its emitter tied to its base, anode on the base and cathode on the collector. Four stages in series clamp vdd to vss. Three more npn13G2, with base on vss and collector on vdd, carry a pulse of the other polarity, because with vss positive every string diode is reverse-biased.

| Parameter | Value | Where it is set |
|---|---|---|
| stages | 4 | cells/qg_string4/qg_string4.sch |
| devices a stage | 15 npn13G2, Nx = 10 | cells/qg_string4/qg_string4.sch |
| emitter connection | tied to the base | cells/qg_string4/qg_string4.sch |
| reverse diodes | 3 npn13G2, Nx = 10 | cells/qg_string4/qg_string4.sch |
| size | 74 x 180 um, 13,320 um2 | floorplan, from the schematic |
| npn13G2 emitters | 630 | 63 devices of 10 emitters |

The schematic is written by `bin/quellgen schematic qg_string4` with the values above and is the source of truth for the layout, which reads device counts, sizes and nets from its netlist. The sizes are a first choice from the plan's figures (14 devices a stage keep the ideal-wire pulse peak at 6.33 V at slow_25). The benches and the search that set them from the specification come next, so the electrical rows are still open in signoff/pending.

The deck caps npn13G2 at 4,000 emitters a chip (rule npn13G2.bR), so a chip holds at most six qg_string4.

## Ports

| Port | Use | Layers in the cell |
|---|---|---|
| vdd | core supply, clamp anode | Metal3 at 160 to 178 um, Metal4 at 140 to 155.8 um, Metal5 and TopMetal1 at 140 to 158 um |
| vss | core ground, clamp cathode, substrate | Metal3 at 140 to 158 um, Metal4 at 162.2 to 178 um, Metal5 and TopMetal1 at 160 to 178 um |
| iovdd | I/O supply, passes through | the kit's iovdd rail heights on Metal3 to TopMetal2 |
| iovss | I/O ground, passes through | the kit's iovss rail heights on Metal3 to TopMetal2 |

Every rail crosses the full width at the heights of the kit's sg13g2_Filler200, so the cell abuts the kit's pads and fillers. The pieces of one rail on different layers are not joined inside the cell, as in the kit's fillers. The power pads of the ring join them. The string reaches the ring through Via2 onto Metal3 only, where Metal3 carries the strap's own net: vdd at 160 to 178 um and vss at 140 to 158 um.

## Floorplan

The kit's PCell draws an npn13G2 of Nx = 10 in an outline of 23.35 x 7.11 um (166 um2), with its terminals as three strips along its length. The string has 63 such devices, 10,460 um2 of outlines in a frame of at most 80 x 180 um (14,400 um2). Three floorplans were worked through.

| Floorplan | Width | Height | Result |
|---|---|---|---|
| one column a stage and one for the reverse diode, devices flat | 5 x 23.35 = 116.75 um | 15 x 7.11 = 106.7 um | too wide (design review C1) |
| full-width rows of three flat devices, stages stacked from vdd down | 3 x 23.35 = 70.05 um plus straps | 21 x 7.11 = 149.3 um | fits, but the vss end lies about 110 um below the vss rail |
| folded, devices turned upright, two stages down the left half and two up the right half | 74 um | 140.1 um a half, 21.3 um of reverse diodes | drawn |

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
| left half | top at vdd's Metal3 top | 37.9 to 178 um |
| right half | top at vss's Metal3 top | 17.9 to 158 um |
| reverse diodes | 3 flat rows of 7.11 um above the right half | 158 to 179.33 um |

Four columns would need 4 rows a stage, 186.8 um a half, and six columns 88 um of width, so 5 columns is the narrowest plan. It holds 14 or 15 devices a stage. Sixteen devices a stage fit in neither shape of this plan, so a size of 16 or more needs another floorplan, for example devices of smaller Nx.

The turned devices alternate between R270 and R90, so neighbours face each other with the same terminal and share one strap. Each strap runs the height of its stage block on Metal2.

| Strap | Width | Net |
|---|---|---|
| anode, between two columns | 8.2 um, over both emitters and the base vias | the stage's anode |
| cathode, between two columns | 5.54 um, over the collector vias | the stage's cathode |
| bus between stage blocks | 4.37 um, inside the devices' ends | the node between the stages |
| return plate under both halves | 19 um across the full width, 20 um more under the left half | n2 |

The return plate under the left half is split along an anode boundary so that no Metal2 piece is wider than 30 um (rule Slt.c). Via1 never sits on a contact of the PCell, because Magic keeps one contact type a plane and the later one would replace the earlier one. The base vias therefore sit in the gaps between the base contacts, and the collector vias in a row above the collector contacts.

Each PCell's substrate ring is an Activ ring in pSD with no contacts. The generator puts contacts along every side of every ring and a Metal1 frame over it. The frames of neighbours meet, so all the rings form one mesh, which is tied to vss through Via1 under the last stage's cathode straps, below the Via2 window. vss is the only net that taps the substrate.

## Checks

`make` builds the cell and prints signoff's verdict on its drawn checks. `make test` runs the whole sign-off. The figures below come from `signoff run signoff/quellgen.toml` on this layout.

| Check | Result |
|---|---|
| drc (the kit's KLayout deck, density not judged on a cell) | no violation |
| lvs | 63 devices and 4 ports match |
| lef | size, site, pins and cover |
| original | differs from all 168 kit cells |
| spec width and height | 74 um, 180 um |
| dc, tlp and headroom rows | open until the benches are written |
