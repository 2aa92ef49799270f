Comparison with the kit's sg13g2_IOPadVdd
==========================================

Without quellgen, you would protect the core supply of an SG13G2 pad ring
with the kit's own power pad, sg13g2_IOPadVdd. This page sets qg_string4
beside that cell on the same benches, so that you can weigh area, leakage and
clamping before you choose. Both cells are simulated with the qg_string4 dc
and tlp decks at the typ_25 and leaky_125 corners of the locked
specification.

The two cells
-------------

qg_string4 is a four-stage forward diode string from vdd to vss with four
npn13G2V reverse diodes for the other polarity. It conducts whenever vdd rises about
four diode drops above vss, whether the event is fast or static.

sg13g2_IOPadVdd is, per its netlist, an RC-triggered NMOS clamp from vdd to
iovss. A chain of 26 rppd segments and a bank of sg13_hv_nmos capacitors form
the RC, and an inverter drives the gate of 172 sg13_hv_nmos fingers (4.4 um
wide, 0.6 um long). A fast edge on vdd holds the inverter's input low and
turns the clamp on, while at DC the input follows vdd and the gate is held
low. The cell's substrate ties join iovss to vss, so the benches hold iovss
at vss. Its iovdd pin reaches only the n-type guard ring around the clamp.

Nothing of the kit cell is copied into the project. signoff/kit.toml reads
the kit's GDS where the kit installs it, benches/kit_netlist.tcl writes a
mended copy of the kit's SPICE netlist into build/kit at run time (see the
last section), and benches/compare.tcl puts a small wrapper around the
extracted cell.

Figures
-------

Forward means current forced into vdd and out of vss, reverse the other way.
vclamp is taken at 100 mA, vpeak under a 1.33 A rectangular pulse of 100 ns
from a 1 kOhm Norton source. Leakage is the sum of what the vdd and iovdd
supplies give at the corner's rails.

.. list-table::
   :header-rows: 1
   :widths: 34 14 18 22

   * - Figure
     - Corner
     - qg_string4
     - sg13g2_IOPadVdd
   * - Size (um)
     - 
     - 74 x 180
     - 80 x 180
   * - Area (um2)
     - 
     - 13,320
     - 14,400
   * - Leakage (nA)
     - typ_25
     - 0.442
     - 0.0153
   * - Leakage (nA)
     - leaky_125
     - 1,048
     - 34.9
   * - vclamp, forward (V)
     - typ_25
     - 3.58
     - 32.1
   * - vclamp, forward (V)
     - leaky_125
     - 3.19
     - 27.3
   * - vclamp, reverse (V)
     - typ_25
     - 0.99
     - 1.53
   * - vclamp, reverse (V)
     - leaky_125
     - 0.89
     - 1.39
   * - vpeak, forward (V)
     - typ_25
     - 6.33
     - not finished
   * - vpeak, forward (V)
     - leaky_125
     - 5.69
     - not finished
   * - vpeak, reverse (V)
     - typ_25
     - 2.58
     - 6.82
   * - vpeak, reverse (V)
     - leaky_125
     - 2.25
     - 7.01

The sizes come from each cell's LEF. The sg13g2_IOPadVdd figures were made
by ``make compare``, which the last section describes. The qg_string4
figures come from the sign-off run in ``make test`` on the cell with its
wiring on Metal2 to Metal4 and four npn13G2V reverse diodes
(build/signoff/quellgen/spec/values.csv), which runs the same benches on the
same extracted cell.

Reading the figures
-------------------

Every figure is a simulation on the kit's device models. None of them claims
that either cell survives an ESD event, because the models describe neither
snapback nor failure current.

The qg_string4 figures include the series resistance of its drawn straps
(0.44 ohm forward and 0.10 ohm reverse at typ_25, 0.35 and 0.06 ohm at
leaky_125), which accounts for about 0.58 V of its forward vpeak at typ_25.
The sg13g2_IOPadVdd figures include none of that cell's wiring, because
signoff's extraction gives no wire resistance. Its decks take 0.1 ohm (dc)
and 1 mOhm (tlp) in place of the wiring, which adds 10 mV to its vclamp and
at most 1.3 mV to its vpeak. Its vpeak would therefore rise if its metal
were counted, and the comparison favours the kit cell by that amount.

The kit cell leaks about 30 times less than qg_string4 at both corners. It
draws nothing from iovdd in the simulation, because the extraction gives the
guard ring's well junction no diode. On silicon, that junction adds its own
leakage from iovdd to iovss, which is not in the figure.

The kit cell is not a DC clamp. Forced current into vdd leaves the gate low,
and vdd rises until the clamp transistors' drains break down to the
substrate in the model (32.1 V at typ_25). That figure says only that a
static current does not trigger the clamp, and it is far beyond any rating of
the cell. qg_string4 clamps a
static current at 3.58 V.

The forward pulse on the kit cell does not finish. About 0.1 ns into the
pulse, ngspice 45 reduces its time step to about 1e-14 s and makes no further
progress, and signoff stops the bench at its 5 minute limit. The stall comes
from the kit's darea model, which the clamp gate's antenna diode (dantenna)
uses. A reverse-biased darea diode on a voltage ramp stalls alone, and it
runs once tt, rs or the breakdown parameters are taken out of the model. The
reverse pulse finishes at both corners.

Running the comparison
----------------------

``make compare`` runs every figure above. It writes the mended kit netlist,
then runs the qg_string4 benches from signoff/quellgen.toml and the kit
cell's benches iopadvdd_dc and iopadvdd_tlp from signoff/kit.toml at typ_25
and leaky_125. The kit cell's benches carry no specification row, so the
directions are named on the command line.

::

    tclsh benches/kit_netlist.tcl
    signoff sim signoff/quellgen.toml string4_dc --corner typ_25
    signoff sim signoff/quellgen.toml string4_tlp --corner typ_25
    signoff sim signoff/kit.toml iopadvdd_dc --corner typ_25 --at dir=-1,1
    signoff sim signoff/kit.toml iopadvdd_tlp --corner typ_25 --at dir=-1,1

and the same at leaky_125.

signoff cannot extract the kit cell from either of the kit's own netlists.
The layout ties vss to iovss through the substrate, which the kit's SPICE
netlist leaves out, and that netlist draws the clamp gate's dantenna 0.64 um
long where the layout has 0.48 um. The kit's CDL has both right, but signoff
reads none of its resistor lines, so extraction against the CDL fails on the
rppd count. benches/kit_netlist.tcl therefore writes build/kit/sg13g2_io.spice,
the kit's SPICE netlist with a ptap1 joining vss to iovss in sg13g2_IOPadVdd
and that one dantenna at 0.48 um, and signoff/kit.toml names it as the kit
cell's schematic. The extracted netlist is the kit's layout unchanged.
tests/compare.test checks both corrections and fails if the kit's netlist no
longer holds the lines they mend.
