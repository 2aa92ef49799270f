qg_vsslink
==========

qg_vsslink is a pad-ring spacer of 74 x 180 um that links the core ground
vss to the I/O ground iovss with back-to-back npn13G2 base-collector diodes,
ten in each direction. It keeps the grounds apart at small offsets and
carries an ESD pulse between them in either direction. Place it in the ring
like a kit filler. It abuts the kit's pads and fillers in either flip.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - vss
     - core ground, one side of the link, and the cell's substrate tap
   * - iovss
     - I/O ground, the other side of the link
   * - vdd, iovdd
     - pass through at the kit's rail heights

The cell joins every layer of vdd, vss and iovss inside its frame, as the
kit's power pads do, so that a pulse entering at either side spreads on the
thick top layers.

Grounds in a kit ring
---------------------

In a ring of the kit's sg13g2_io cells, vss and iovss are also joined
through the substrate, because the kit's fillers and pads tie both grounds
to it. The link then shares the ground current with the substrate's
resistance, and a ground offset between the two nets is set by both paths.
Only a ring whose other cells keep iovss off the substrate relies on the
link alone.

Figures
-------

The pulse peak across the link at 1.33 A, either direction, with the
drawn metal solved and the pulse entering at the side of the half that does
not conduct, the worse placement, is 2.05 V at typ_25 and typ_125, 2.43 V at
slow_25 and 1.79 V at leaky_125 against 2.5 V. Its clamp voltage at 100 mA
is at most 0.97 V there against 1.5 V.

The full datasheet, with rail capacitance and Liberty leakage, comes with
release 0.3. The figures of the sign-off corners, the leakage miss with
iovss below vss and the reasons for the substrate tap are in the qg_vsslink
cell notes, sections Figures and Substrate.
