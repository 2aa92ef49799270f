qg_string4
==========

qg_string4 is a pad-ring spacer of 74 x 180 um that clamps the core supply
vdd to the core ground vss with a string of four npn13G2 base-collector
diodes, 15 in each stage, and carries a pulse of the other polarity through
four npn13G2V reverse diodes. Place it in the ring like a kit filler. It
abuts the kit's pads and fillers in either flip.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Use
     - Layers in the cell
   * - vdd
     - core supply, the clamp's anode
     - Metal3 to TopMetal1 at the kit's heights
   * - vss
     - core ground, the clamp's cathode and the cell's substrate tap
     - Metal3 to TopMetal1 at the kit's heights
   * - iovdd, iovss
     - pass through
     - Metal5, TopMetal1 and TopMetal2 at the kit's heights

The cell takes Metal3 and Metal4 of iovdd and iovss for its own wiring
inside its frame, as the kit's sg13g2_IOPadVdd takes TopMetal2. It joins
every layer of vdd and of vss inside its frame, as the kit's power pads do,
with Via4 and TopVia1 across each band and Metal4 tabs with Via3 across the
gap between the bands, so a pulse that enters at either side spreads on
TopMetal1.

Rails across the cell
---------------------

Each rail's resistance across the cell's 74 um, on the layers it keeps, beside
sg13g2_Filler200's over the same width (``tclsh src/rails.tcl qg_string4``,
the kit's Magic extraction rules):

.. list-table::
   :header-rows: 1

   * - Rail
     - qg_string4, typ
     - sg13g2_Filler200, typ
     - qg_string4, wcs
     - sg13g2_Filler200, wcs
   * - vdd, vss
     - 46.6 mohm
     - 46.6 mohm
     - 54.4 mohm
     - 54.4 mohm
   * - iovdd
     - 9.9 mohm
     - 8.5 mohm
     - 12.5 mohm
     - 10.7 mohm
   * - iovss
     - 8.7 mohm
     - 7.5 mohm
     - 11.0 mohm
     - 9.4 mohm

Figures
-------

The figures come from ``signoff run signoff/quellgen.toml`` on the drawn
cell (build/signoff/quellgen/spec/values.csv), where the limits are those of
the locked specification.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_25
     - typ_125
     - slow_25
     - leaky_125
     - Limit
   * - Leakage from vdd and iovdd
     - 0.44 nA
     - 376 nA
     -
     - 1,048 nA
     - 2 nA cold, 1,500 nA hot
   * - Clamp voltage at 100 mA, vdd positive
     - 3.58 V
     - 3.25 V
     - 3.65 V
     - 3.19 V
     - 4.0 V
   * - Clamp voltage at 100 mA, vss positive
     - 0.99 V
     - 0.91 V
     - 1.02 V
     - 0.89 V
     - 4.0 V
   * - Pulse peak at 1.33 A, vdd positive
     - 6.33 V
     - 6.24 V
     - 6.91 V
     - 5.69 V
     - 6.5 V
   * - Pulse peak at 1.33 A, vss positive
     - 2.58 V
     - 2.58 V
     - 3.00 V
     - 2.25 V
     - 6.5 V
   * - Pulse peak at 1.33 A, vdd positive, entering at the left edge
     - 6.44 V
     - 6.35 V
     - 7.09 V
     - 5.77 V
     - 6.5 V
   * - Pulse peak at 1.33 A, vdd positive, entering at the right edge
     - 6.41 V
     - 6.32 V
     - 7.03 V
     - 5.75 V
     - 6.5 V
   * - Pulse peak at 1.33 A, vss positive, entering at either edge
     - 2.72 V
     - 2.72 V
     - 3.20 V
     - 2.36 V
     - 6.5 V
   * - Clamp voltage at 100 mA, vdd positive, entering at either edge
     - 3.59 V
     - 3.26 V
     - 3.67 V
     - 3.19 V
     - 4.0 V
   * - Headroom at 1.32 V, 25 and 125 C
     -
     -
     -
     - 5.68 V
     - at least 0.2 V

Every figure is a simulation on the kit's device models with the cell's
wiring in series, and none claims that the cell survives an ESD event. The
rows without an edge take each rail as one node across the cell. The rows
entering at an edge solve the drawn metal with the pulse fed at that side of
the cell as drawn, where the kit pad abuts it, and a pad on the right of the
drawn cell is a pad on the left of the mirrored one. The pulse peak with vdd
positive misses its 6.5 V limit at slow_25 in every placement, because the
wiring of the folded plan, 0.58 ohm at its least, adds 0.77 V to the
string's 6.15 V, and up to 0.94 V when the pulse enters at the left edge.
The npn13G2V reverse diodes then keep only 0.09 V below their BVCBO of
7.0 V with ideal rails, and stand 0.09 V past it with the pad on the left.

Budgets
-------

The cell holds 600 npn13G2 emitters and 32 npn13G2V emitters. The kit's
deck allows 4,000 npn13G2 emitters (npn13G2.bR) and 800 npn13G2V emitters
(npn13G2V.cR) on a chip, so a chip holds at most six qg_string4.

The full datasheet, with rail capacitance and Liberty leakage, comes with
release 0.3. The figures at every sign-off corner, the wiring and the
sizing are in the qg_string4 cell notes.
