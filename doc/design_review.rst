Design review
=============

quellgen is a Tcl generator run in Magic 8.3 that draws
power-rail ESD cells for the pad ring of the IHP SG13G2 kit. Its plan went
through a design review before any work was filed. Three readers took the requirements
and the plan side by side, and each looked for one kind of failure. The A
findings concern ordinary operation, the B findings limits, errors and mode
changes, and the C findings the budgets. A second review added two cases,
R2.1 and R2.2. Severity is high where the cell would be wrong or a check
would pass falsely, medium where a check could not run or a figure would
mislead, and low for bookkeeping. A part that is not built yet is named by
its row in signoff's pending list, and no release is tagged while that list
holds a row.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 32 22

   * - Finding
     - Case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A strap that climbs to vdd at the height vdd takes on Metal4 and
       above crosses vss on Metal3, which shorts vdd to vss and to a kit
       filler beside the cell.
     - High
     - The ring reader keeps the y ranges of each rail on each layer (vdd
       lies at 160 to 178 um on Metal3 and from 140 um up on Metal4 to
       TopMetal1), and ``qg::ring::stack_ok`` refuses a stack that crosses
       another rail. Via2 is placed only in Metal3 windows that pass it, so
       the vdd straps of qg_string4 stack at 160 to 178 um and its vss
       straps at 140 to 158 um. qg_vsslink stacks its vss straps at 140
       to 158 um and its iovss straps at 126 to 134 um, the only Metal3
       windows of each ground that its rows reach.
     - tests/ring.test, with the rail heights of the kit's LEF and the
       ``stack_ok`` cases, signoff lvs of both cells, tests/link.test
       (link-2.3: every Via2 of qg_vsslink lies in a Metal3 window of its
       own net), and tests/segment.test (segment-5.6 and 5.7: a Metal3
       rail moved 0.5 um off the kit's height fails the edge check in both
       flips).
   * - B2
     - Kit fillers tie vss and iovss to the substrate, and a ring-segment
       check that wants four rail nets fails on each segment, while one that
       accepts a merged ground cannot see a link whose diodes are shorted.
     - High
     - The ring-segment check (src/segment.tcl, ``make segment``) places
       each cell between a kit pad and sg13g2_Filler200 on either side, in
       both flips, and reads Magic's extraction of the segment. It expects
       vdd and iovdd as one net each and vss joined to iovss through the
       substrate ties, three nets in all. The link's own separation of the
       grounds is judged by signoff lvs on the cell alone, where vss alone
       taps the substrate. The datasheet stub of qg_vsslink states that the
       kit's cells join both grounds through the substrate.
     - tests/segment.test: segment-2.1 to 2.5 and 2.7 for the judgement of
       the nets, segment-5.1 to 5.4 for both cells in both flips, and
       signoff lvs of qg_vsslink (20 devices, vss and iovss apart).
   * - B3
     - A patch that exchanges the temperatures in a project corner table
       reaches no spec row, which leaves the fault uncaught and puts 125 C
       figures in a datasheet's 25 C column.
     - High
     - The corners are held only in the locked specification. The search,
       the convergence sweep and the review probes read them with
       ``qg::corners::read`` and write each run's header with
       ``qg::corners::header``. The planted fault corners_swapped exchanges
       the temperatures of typ_25 and typ_125 in that reading.
     - tests/corners.test: corners-5.1 compares each header's .temp with the
       locked file read apart from the reader, and corners-5.2 to 5.4 run
       ``signoff sim`` of string4_dc at every corner and of string4_headroom
       at 25 and 125 C, and compare the project's temperature with signoff's
       header and with SIGNOFF_TEMP as benches/bench.tcl recorded it. The
       fault's [[fault]] entry runs that suite, which prints
       'temperature mismatch at typ_25'.
   * - B4
     - LLCDS leakage falls with R up to 10 GOhm, and a least-leakage picker
       returns whichever end of the sweep was taken as the optimum.
     - High
     - The least-leakage picker (src/picker.tcl) reports 'no inner minimum'
       at the lower end, the upper end, both ends or flat as its own result,
       and puts only an interior point under an optimum. Every sweep of the
       LLCDS study is judged so, and none has an inner minimum, so qg_llcds4
       takes R from the hot-leakage row (1.78 MOhm) and the rhigh the frame
       can hold (3.2 MOhm a stage), as doc/derivation.rst, Window and
       choice, gives them. The LLCDS2 ladders have none either, and
       qg_llcds2_4 takes R from the same row (300 kOhm drawn, which acts
       as 178 kOhm at leaky_125) up to the 4.28 MOhm of rhigh a resistor
       that the frame can hold.
     - tests/picker.test (curves falling each way, a minimum at either end
       and one point inside it, a flat curve and one just past the flat
       limit, unequal values in both orders, a sweep one point past or
       short of either end, and missing, empty and garbled sweep files) and
       the planted fault picker_greatest, which its unequal-input cases
       catch. Pending row ``study:llcds:optimum_in_band``.
   * - B5
     - The LLCDS emitter-base reverse voltage is largest at 25 C, and a
       headroom row judged only at 125 C would pass a cell that breaks down
       cold.
     - High
     - The locked specification's headroom rows hold at leaky_125 at both
       25 and 125 C. The headroom bench judges every junction of every
       npn13G2 from one operating point at each temperature, against the
       one breakdown table in src/headroom.tcl.
     - tests/headroom.test, whose case in tests/cases/headroom reverse-biases
       an emitter-base junction more at 25 C than at 125 C and finds the
       least margin cold, with the temperatures given in both orders. The
       signoff spec row ``string4_headroom`` (5.68 V at both temperatures,
       the npn13G2V reverse diodes' base-collector junctions). The LLCDS
       study judges every point of its R sweeps at leaky_125's models at
       both 25 and 125 C. Both candidates' least margin is cold, 0.067 V at
       1 kOhm at 25 C against 0.44 to 0.59 V at 125 C (stage 4's
       emitter-base junction), as doc/derivation.rst, Headroom, gives it.
   * - C1
     - At slow_25 a stage needs 14 or more npn13G2 of Nx = 10 to keep vpeak
       within its row, and with one stage a column the cell is 117 um wide,
       wider than the pad pitch.
     - High
     - A folded floorplan of turned devices, in which two stages run down
       the left half from vdd and two climb the right half to vss, each a
       block of 3 rows of 5 devices, with a row of four turned npn13G2V
       reverse diodes over both halves (see Changes to the plan). The cell
       is 74 um wide, as the qg_string4 cell notes, Floorplan, work out.
     - signoff spec rows ``string4_width`` and ``string4_height``, and
       tests/layout.test, which keeps the device outlines inside the cell
       and apart.
   * - C2, A2
     - signoff extracts npn13G2 cells without wire resistance, and two via
       stacks and a long Metal2 strap could add about 3 V at the 1.33 A
       pulse that no bench sees.
     - High
     - ``quellgen build`` computes every strap's and via stack's resistance
       from the drawn floorplan and the sheet and cut resistances of the
       kit's Magic extraction rules at each res corner, and writes them to
       build/wiring/CELL.lib, which the dc and tlp benches put in series
       with vdd. For qg_string4 the forward path is 0.35 to 0.58 ohm on
       Metal2 to Metal4, which adds 0.46 to 0.77 V to the pulse peak and is
       why the vpeak row with vdd positive is missed at slow_25. A sheet
       solve of the drawn GDS agrees with it within 10% (the third change).
     - tests/wiring.test, which compares one strap and one via stack with a
       hand calculation in its comments, one collector row's cut count with
       the drawn GDS, and fails on a stack of no cuts and a garbled sheet
       value. Pending row ``quellgen:spec:string4_vpeak`` for the missed
       row.
   * - C3
     - With all emitters on one node fed through R, leakage at leaky_125
       settles near 201 nA a device, which allows at most 7 devices a stage
       while vpeak at slow_25 needs 8 or more.
     - Medium
     - The LLCDS study (``make study``) runs one shared node, one node a
       stage, tied and floating emitters, and R open, with 15 devices a
       stage and with one. The shared node settles at 3.02 uA at leaky_125
       (204 nA with one device a stage), as the case says, and at 4.53 V of
       pulse peak. No mapping leaves a window, and qg_llcds4 takes one node
       a stage, which meets leak_hot from 1.78 MOhm and misses leak_cold,
       headroom and vpeak.
     - doc/derivation.rst, Mapping study, from the ``make study`` run at
       commit 6f7b138, and tests/rsweep.test for the sweep. Pending rows
       ``quellgen:spec:llcds4_*`` and ``quellgen:spec:llcds2_4_*``.
   * - C4
     - An ideal current source into a string of 16 devices a stage at
       leaky_125 stops with 'timestep too small', and signoff voids the run
       and fails the row for a reason that is not the cell's.
     - Medium
     - The tlp bench drives the pulse through a 1 kOhm Norton resistance and
       integrates with Gear's method, because trapezoidal steps still
       stopped on the pulse's first edge at the 125 C corners for 23 of the
       208 runs of the sweep. The bench exits with the log's failure lines
       when a run aborts, so signoff reports the run as giving no value.
     - tests/convergence.test, which runs the dc and tlp benches at M = 12
       to 24 at all four corners and in both directions (208 runs, about
       3 minutes on 2 cores) and names the corner, size, direction and deck
       of any run that ends in an ngspice error. The search reports a
       candidate whose run ngspice abandons as aborted and never chooses it
       (tests/search.test, search-4.1 and 7.2, where 8 diodes of qg_vsslink
       each way abort at slow_25 and 10 are chosen).
   * - C5
     - The kit's IOPadVdd and Filler10000 fail the kit's global density
       rules, and the rails that a cell must draw cover 81% of Metal3
       against a 60% maximum.
     - Medium
     - signoff's drc runs density rules only on cells marked density = true,
       which these cells are not, and its report says so. The rails are
       drawn at full width, as on the kit's fillers.
     - The drc report of the signoff run in make test, and the ring-segment
       check, which runs the kit's run_drc.py with --no_density on every
       segment and whose report states that density is judged on the filled
       chip (tests/segment.test, segment-5.5).
   * - C note
     - Rule npn13G2.bR allows 4,000 npn13G2 emitters on a chip, and nothing
       in a cell's views tells a user how many clamps fit within it.
     - Low
     - qg_string4 holds 60 npn13G2 of Nx = 10, or 600 emitters, which
       allows at most six such cells on a chip, and 32 npn13G2V emitters
       against npn13G2V.cR's 800, as its cell notes state.
       qg_vsslink holds 20, or 200 emitters. The
       datasheets that are to state it come in release 0.3.
     - signoff lvs of both cells for the device count. Pending row
       ``plan:views:datasheets`` for the datasheets.
   * - A1
     - signoff lvs compares a merged stage's emitter total within 1%, and a
       change of one device from Nx 10 to 9 in a stage of 15 alters it by
       0.7%, which passes.
     - High
     - The planted fault nx_changed draws XQS2_8 as the PCell with Nx = 2,
       so stage 2 of qg_string4 has 142 emitters in the layout against 150,
       5.3% short.
     - signoff lvs on the planted fault ("XQS2_1 is npn13g2 emitters=150 in
       the schematic and emitters=142 in the layout"), and tests/faults.test,
       which reads the planted Nx from the patch and checks that the change
       exceeds 1% in every merged group of both committed schematics
       (5.3% at the least in qg_string4, 8.0% in qg_vsslink), and that Nx 10
       to 9 in the largest group stays under it (0.67%).
   * - A3
     - A cells-kind library takes a cell for a row cell unless told
       otherwise, and a pad-ring spacer would then fail the routed,
       abutment, logic, liberty and arcs checks on a fresh make test.
     - Medium
     - signoff's configuration sets row = false for the library, and
       signoff reports abutment and routed as not applicable.
     - The signoff run in make test.
   * - A4
     - The kit's LEF shows one blockage where a filler's layout runs Metal1
       tap strips of iovss and vss and its NWell to its edges, and a guard
       ring drawn beside it could merge vss with iovss in metal unseen.
     - High
     - The ring reader also reads the side bands of each filler and pad in
       the kit's sg13g2_io layout, and the floorplan keeps a side margin of
       the deepest keep-out band. For qg_string4 this is 0.66 um, a filler's
       NWell overhang of 0.62 um plus 0.24 um for rule NW.f, less the 0.2 um
       by which the device's substrate ring sits inside its outline.
     - tests/ring.test for the side bands and keep-out, and
       tests/layout.test for the margin. The ring-segment check extracts
       every segment a second time with the contacts of every substrate tap
       removed and fails when vss and iovss still meet. qg_vsslink and
       qg_string4 pass it in both flips (segment-5.1 to 5.4), and a copy of
       qg_vsslink with a Metal1 vss strip run out to the filler's iovss
       strip fails it, naming the place, in both flips (segment-5.8 and
       5.9).
   * - A5
     - Each port is a supply rail and thus a pg_pin in Liberty, which has no
       capacitance attribute, and the measured rail capacitance has no valid
       place to go.
     - Medium
     - Not built yet (release 0.3). The rails stay pg_pins, as in the kit's
       library, and each rail's capacitance goes into the datasheet and a
       user attribute, stated as not simulated again by signoff.
     - The views check, which compares the pin capacitance at one point with
       a calculation. Pending row ``plan:views:liberty``.
   * - A notes
     - The widest PAD-class MACRO in the kit's LEF is the 180 um corner,
       which could be taken for the pad pitch, and parallel npn13G2 lose
       their names in the extracted netlist, which hides sub_na per device.
     - Medium
     - The ring reader takes the pitch from pads of class INPUT, OUTPUT,
       INOUT and POWER (80 um) and fails on pads of unequal width. The dc
       bench breaks every npn13G2 substrate terminal of the extracted
       netlist out through one ammeter, so sub_na sums them whatever their
       names.
     - tests/ring.test for the pitch and the unequal widths. tests/bench.test
       for the substrate tap, and tests/figures.test, which compares sub_na
       at typ_125 with single devices within 1%.
   * - D1
     - The emitter-base LLCDS mapping has no inner optimum and misses the
       leakage rows, because the npn13G2's forward beta near 250 takes the
       place of the thesis's weak parasitic n-p-n.
     - High
     - The cells keep base-collector diodes, and the emitter-base family is
       run beside them in the LLCDS study as a comparison only. The study
       finds no inner minimum on any sweep, eb_shared settling at 8.97 nA
       at typ_25 and 27.4 uA at leaky_125 with R open. The scipy fit of
       equations 1 to 20 (fit/) predicts no inner minimum for the cells'
       candidates either, and its floor onsets agree with the sweep's, as a
       comparison, because the optimum-in-band requirement cannot be met
       without an inner minimum. The emitter-base ladder of LLCDS2
       (eb_ladder) is run beside the cells' ladder as a comparison only,
       and has no inner minimum either.
     - doc/derivation.rst (Mapping study, Independent fit), tests/fit.test,
       tests/optimum.test (optimum-1.1 to 1.3 and the judgement's cases),
       and pending row ``study:llcds:optimum_in_band``.
   * - D2
     - Emitter-base strings share a pulse with vss positive unevenly and
       take a junction past BVEBO, and VBIC has no breakdown to show it.
     - High
     - The tlp bench prints pulse_margin_v, the least margin of any
       judged junction's largest reverse voltage during the pulse below
       its minimum breakdown, in both directions, and the search refuses
       a candidate under 0.2 V at any point of the pulse row. A port
       behind the bench's lumped wire is judged at the pad's node.
     - tests/pulse.test (a pair just past and just inside its breakdown,
       unequal margins and times in both orders, garbled and missing
       data, and the built qg_string4 at typ_25 against a hand
       calculation), tests/search.test (search-1.13 and 1.14), and
       pending row ``review:string4:reverse_breakdown`` for the 0.088 V
       left at slow_25. The LLCDS study prints pulse_margin_v for every
       mapping in both directions: with the cell's four npn13G2V reverse
       diodes, stage 1's emitter-base junction of eb_shared reaches 1.35 V
       at 1 MOhm with vss positive (-0.35 V margin), and every
       emitter-base mapping and both base-collector candidates take a
       junction past its breakdown (doc/derivation.rst, Pulse).
   * - D3
     - Two npn13G2 in series do not hold the forward peak as a reverse
       diode, and an npn13G2V holds 7.0 V only while the peak stays under
       it.
     - High
     - The series option is dropped. The reverse diode is four npn13G2V of
       Nx = 8 and le = 5 um, judged by pulse_margin_v at the measured
       forward peak. The collector-substrate option is refused, because
       the model's 1.3 kOhm substrate lead a device holds the rail at
       170 V with nine of them.
     - The probe tests/cases/review/reverse_options.tcl in ``make review``,
       the tlp bench's pulse_margin_v in the sign-off run, and pending row
       ``review:string4:reverse_breakdown``.
   * - D4
     - Freed Metal3 and Metal4 cannot bring the forward wiring to the
       0.26 ohm of slow_25, and a freed band needs the wide-metal space
       from the neighbours' rails that end at the cell's sides.
     - High
     - The least-wiring table in the qg_string4 cell notes puts the best
       floorplan at 0.58 ohm at wcs, which is drawn, and the slow_25 point
       of the pulse row stays listed with its bound (6.92 V). The side
       margin takes Mn.f for each freed layer, and the ring-segment check
       judges the cell's own metal on a freed layer against the
       neighbours' rail ends.
     - tests/cases/review/least_wiring.tcl in ``make review``,
       tests/layout.test (layout-4.9), tests/segment.test (segment-1.7
       to 1.22 and 6.1 to 6.4), and pending row
       ``quellgen:spec:string4_vpeak``.
   * - D5
     - The headroom rule judged BVCEO on the HBT clamp only, while an
       emitter-base string's stage 4 collector stands 1.28 V above its
       grounded emitter at 10 kOhm and 25 C.
     - High
     - The headroom judgement (src/headroom.tcl) takes collector-emitter
       against BVCEO on every device whose base is not tied to its emitter,
       and the R sweep judges every point with it. The study finds
       eb_shared's margin at 0.123 V at 10 kOhm and 25 C (stage 4 C-E), and
       the C-E pair sets bc_stage's margin at 125 C from 10 MOhm up. In
       the LLCDS2 study stage 3's C-E pair sets eb_ladder's margin (0.570 V
       at 1 kOhm and 25 C), and stage 1's C-E pair takes bc_ladder 0.81 V
       past BVCEO in the pulse with vss positive at 1 MOhm.
     - tests/rsweep.test (rsweep-4.4, a C-E record judged against BVCEO
       1.4 V), tests/headroom.test, and doc/derivation.rst, Headroom.
   * - R2.1
     - The four vdd-to-vss clamps have no path for a pulse of reversed
       polarity.
     - High
     - None needed, as the plan already carries a reverse diode in each
       vdd-to-vss clamp. qg_string4 draws four npn13G2V with base on vss and
       collector on vdd, which signoff lvs matches (ten npn13G2 before the
       third change).
     - The locked vclamp and vpeak rows at dir = -1, met at every corner.
       The probe run ``make review``
       (hbt_typ, 25 C, ideal wires) drove vss to 402 V without the reverse
       diode, and stopped with 'timestep too small' with three of them,
       which is why the cell now has ten.
   * - R2.2
     - Leakage drawn through vbias is not counted in the LLCDS leakage rows.
     - High
     - None needed. The cells have no bias pin, the LLCDS bias is taken from
       vdd through R inside the cell, and leak_na sums the currents from
       each supply that the bench drives.
     - The dc bench of the LLCDS cells, not built yet. Pending rows
       ``quellgen:spec:llcds4_*`` and ``quellgen:spec:llcds2_4_*``.

Changes to the plan
-------------------

Each later change to the architecture is put to one design reviewer before
it lands, and its findings are added here as rows.

The first change concerns qg_string4's reverse diode. The plan sized it by
its own dir = -1 rows and expected far fewer devices than a stage, and drew
three. With the kit's VBIC model (self-heating on, 1430 K/W a device at
Nx = 10) the tlp bench with three stopped with 'timestep too small' at about
3.4 ns at every corner, because each device heated by hundreds of kelvin. A
probe at slow_25 stopped for 3 to 8 devices and converged for 9 and 10. The
floorplan now tops each half with a row of 5 turned reverse diodes, 10 in
all, whose vdd straps continue stage 1's anode straps and whose vss straps
stand on stage 4's cathode straps. Both halves end at 153.835 um. One
reviewer, given the requirements and the plan, judged the change before it
landed.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 32 22

   * - Finding
     - Case
     - Severity
     - Fix
     - Covered by
   * - X1.1
     - The reverse diodes' base-collector junctions stand at the clamp
       voltage with vdd positive: 3.84 V at 100 mA at slow_25 against a
       BVCBO of 3.8 V, and 7.3 to 9.3 V under the pulse against the model's
       vbc_max of 5.1 V, where VBIC models weak avalanche only.
     - High
     - Not fixed in this change. The cell notes state it, and an npn13G2V
       reverse diode (BVCBO 7.0 V) is the candidate, which needs another
       floorplan.
     - Pending row ``review:string4:reverse_breakdown``.
   * - X1.2
     - The margin of 10 reverse diodes against the self-heating abort was
       known only at slow_25, and 10 is the most the floorplan holds.
     - Medium
     - The convergence sweep runs the tlp bench at every corner in both
       directions with the 10 reverse diodes, and all runs converge with
       Gear integration. A probe of 8, 9 and 10 devices at every corner
       finds 8 aborting at slow_25 only, and 10 devices heating by 288 to
       363 K. The search treats an abort from self-heating as a rejection
       of the size, and it now chooses 9 reverse diodes (8 abort at slow_25).
     - tests/convergence.test, the probe
       tests/cases/review/reverse_count.tcl in ``make review``, and
       tests/search.test (search-8.1, the search rerun on qg_string4).
   * - X1.3
     - The pulse peak with vdd positive misses its row at every corner,
       now by 0.09 to 0.14 V more than before the change.
     - Medium
     - Listed in signoff/pending with its figures and reason, and stated in
       the cell notes, Sizing, with the command that made the figures. A
       Metal1 plate under the return plate would take about 0.1 V off, far
       less than the miss.
     - Pending row ``quellgen:spec:string4_vpeak``.
   * - X1.4
     - The headroom bench judges a device whose base and emitter are one net
       on its base-collector junction, not on BVCEO, which turns a 0.08 V
       fail of the reverse diodes into a 2.48 V pass.
     - Medium
     - BVCEO is an open-base rating and section 3.1 of the process
       specification gives no BVCES. The rule applies only where base and
       emitter are one net, and a base fed through a resistor is still
       judged against BVCEO.
     - tests/headroom.test, which judges an open-base and a
       resistor-biased device against BVCEO and a tied one against BVCBO.
   * - X1.5
     - The wiring at 125 C uses the room-temperature sheet resistances of
       the kit's Magic rules, which carry no temperature coefficient.
     - Low
     - Stated in the cell notes. The kit gives no coefficient, so none is
       applied.
     - The cell notes, Wiring resistance.
   * - X1.6
     - The cell joins vdd and vss on Metal3 only, and the Metal3 rail adds
       resistance between the cell and the pad that joins the upper
       metals.
     - Low
     - Superseded by Y13, which joins the layers inside the cell.
     - The cell notes.
   * - X1.7
     - The change moves devices near both side edges, where the kit's pads
       carry Metal2 0.21 um from their right edge.
     - Low
     - The side margin of 0.66 um exceeds the 0.45 um that Mn.e asks for
       there.
     - The ring-segment check runs the kit's DRC deck on qg_string4
       between sg13g2_IOPadVdd and sg13g2_IOPadVss in both flips with no
       violation (tests/segment.test, segment-5.1 and 5.2).

The second change is the area search. The plan lists floorplan, strap
widths and via counts among the search's parameters. In the search as built
they follow from each candidate's netlist by the generator's own rules and
are columns of the candidate table, because the layout reads only the
schematic's netlist. A simulated figure must clear its limit by 2% of the
limit, and a drawn width or height must meet it exactly. When no candidate
passes every row, the search chooses the nearest instead of none, and both
cells are in that case today. With it the string floorplan takes the fewest
columns whose rows leave the return plate its room under the top of the
halves, and qg_string4 changes from 10 to 9 reverse diodes. One reviewer,
given the requirements and the plan, judged the change before it landed.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 32 22

   * - Finding
     - Case
     - Severity
     - Fix
     - Covered by
   * - X2.1
     - The kit's DRC deck passes Metal2 straps 0.22 um apart, where M2.e
       asks 0.24 um. With Mn_e written as 0.22 um, the 44 strap gaps of
       qg_string4 passed signoff drc and a direct run of the kit's deck,
       because the deck measures M2.e and M2.f with KLayout's default shielding.
     - Medium
     - Not fixed. The planted fault spacing_cut cuts Mn_e to 0.20 um, under
       M2.b, which the deck does catch. A generator error between 0.21 and
       0.24 um would go unseen.
     - Pending row ``review:kit_deck:metal2_space``.
   * - X2.2
     - The floorplan is not a free parameter, though the wiring makes the
       vpeak miss of qg_string4.
     - High
     - Within the 80 um pitch no other floorplan exists for 13 to 15
       devices a stage of Nx = 10. Four columns need four rows a stage
       (186.8 um a half) and six columns make the plan 88 um wide. The
       straps fill the gaps between the columns, so their width is set by
       the device pitch. The space now runs to 16 devices a stage, which the
       floorplan refuses for its width.
     - tests/search.test, search-6.1 (16 devices a stage refused as wider
       than the pad pitch) and 6.3 (six columns exceed the pitch).
   * - X2.3
     - The nearest-candidate rule counted missed rows, so a candidate that
       also missed the reverse pulse peak would tie with one that did not.
     - High
     - The rule counts missed points (a row at one corner and setting)
       before the worst shortfall. 9 and 10 reverse diodes both miss the
       four dir = 1 points of string4_vpeak and nothing else.
     - tests/search.test, search-3.7 and 5.12.
   * - X2.4
     - Many candidates abort from self-heating in the reverse pulse: every
       qg_string4 candidate with Nx = 8, a floating emitter or 8 reverse
       diodes, and several qg_vsslink candidates. The plan asks every bench
       to converge over the search's range, and 9 reverse diodes lie one
       step from the abort.
     - High
     - The search reports each as aborted with its log line and never
       chooses it. The sign-off run of the 9 reverse diodes on the
       extracted cell converges at every corner. The convergence sweep
       covers the committed Nx, emitter and reverse diodes only, which is
       listed.
     - Pending rows ``convergence:search_space`` and
       ``convergence:qg_string4:M23_leaky_125``, the signoff spec rows of
       qg_string4.
   * - X2.5
     - The search takes longer than its budget of 5 minutes on 8 cores, and
       with nothing passing it never stops early.
     - Medium
     - A candidate's queued runs are dropped once one of them aborts. The
       time of each search is measured by ``make search`` and given in the
       project README with the run that made it.
     - ``make search``, and the CI run on 2 cores.
   * - X2.6
     - The 2% margin is stated, not measured.
     - Medium
     - The search and signoff run the same decks with the same wiring on
       the same devices, from the schematic and from the extraction. At two
       points they agree to 0.01%: the peak of qg_string4 at slow_25 in
       direction 1 (9.338 V in the search, 9.3375 V in signoff) and the
       leakage of qg_vsslink at leaky_125 and voff = -0.3 V (23,914.9 nA in
       both).
     - The sign-off run in make test and tests/search.test, search-8.1
       and 8.2.
   * - X2.7
     - A run that hangs is not bounded, and an abort worded unlike the
       known messages would stop the search.
     - Medium
     - Not bounded. ngspice's own step control ends every run met so far.
       An abort is read from the same log lines that the benches use
       (qg::spice::failure), and any other failure stops the search with
       its message, so it is never taken as a result.
     - tests/search.test, search-4.1 to 4.3.
   * - X2.8
     - With every candidate refused or aborted there is no nearest.
     - Medium
     - The search fails with 'no candidate ran to the end'.
     - tests/search.test, search-5.8.

The plan's own text still describes the three reverse diodes and the tech
LEF's sheet values. Where it and this document differ, the cell notes and
this document describe what is built.

The third change redraws qg_string4's wiring and replaces its reverse
diode. Inside its frame the cell takes Metal3 and Metal4 out of the iovdd
and iovss rails, which keep Metal5, TopMetal1 and TopMetal2, and every Metal2
strap, bus and plate of the string gets copies on both layers, stitched by
Via2 and Via3 arrays. Stage 1 joins vdd's Metal4 and stage 4 vss's Metal3
directly. The generator widens each npn13G2's collector and base strips
outside the PCell and adds Via1 rows over them. The reverse diode is a row
of turned npn13G2V over the halves. The wiring model counts an even strap
by the square of the current share that passes each point, a sheet solve of
the drawn GDS checks it, the tlp bench prints pulse_margin_v and the
hottest device's rise, and the search judges both. One reviewer, given the
requirements and the plan with the change, judged it before it landed. The
reviewer's figures come from the reviewer's own ngspice probes with the
kit's models and lumped wiring.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 32 22

   * - Finding
     - Case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - Three npn13G2V, the fewest that converge, heat by 661 K at slow_25
       with vss positive, hotter than release 0.1's nine npn13G2 (433 K),
       because the search sized the bank by convergence alone.
     - High
     - The reverse row holds up to six npn13G2V turned upright, the tlp
       bench prints rise_k, the hottest device's rise, and the search
       refuses a candidate whose devices heat by more than 433 K, the
       most that the plan's sizing accepted. It chooses four, which heat
       by 377 K. The figure ranks banks and claims no robustness.
     - tests/search.test (search-1.13 to 1.15, and search-8.1, the search
       rerun on qg_string4), tests/layout.test (layout-5.5, 5.10).
   * - Y2
     - The forward margin of the reverse diodes, 0.085 V at slow_25, lies
       within the wiring figure's tolerance, and BVCBO is specified on a
       device 160 times smaller.
     - High
     - Not fixed: the forward peak is the wiring's, which D4 bounds. The
       row ``review:string4:reverse_breakdown`` stays listed with its
       figures, and the cell notes state both reasons.
     - Pending row ``review:string4:reverse_breakdown``.
   * - Y3
     - Each rail is two layer groups that the cell cannot join, so the
       string's current leaves on one of them and crosses the ring to the
       pad there.
     - Medium
     - Stage 1 lands on vdd's Metal4 and stage 4 on vss's Metal3, the only
       groups each can reach. The cell notes give each rail's resistance
       across the cell beside sg13g2_Filler200's. Superseded by Y13.
     - tests/rails.test, the cell notes, Ports.
   * - Y4
     - A sheet solve that reads the same table as the lumped model cannot
       fail on a doubled sheet resistance, and a symmetric device cannot
       show a swapped strap.
     - Medium
     - Each fault is planted in the lumped model alone: a doubled sheet
       resistance, half the cuts, and each block's anode and cathode
       straps fed from each other's ends. The terminal strips of each
       device are stated in src/sheet.tcl, and the solve's figures stand
       in the cell notes.
     - tests/wiring.test (wiring-5.1 to 5.4), tests/sheet.test.
   * - Y5
     - No candidate meets the slow_25 point, so the search never stops
       early, and its space holds sizes the floorplan cannot draw.
     - Medium
     - The nearest-candidate rule of the search's second change chooses
       (fewest missed points, then the least shortfall, area and
       emitters). Floating emitters and 16 devices a stage stay in the
       space and are refused at once, so the table shows why.
     - tests/search.test (search-5.x, 8.1), the project README, Search.
   * - Y6
     - A refusal of emitters off their base's net, stated for every
       floorplan, would block the LLCDS and HBT cells.
     - Medium
     - The refusal belongs to the string's and the link's plans alone.
     - tests/layout.test (layout-5.9).
   * - Y7
     - The reverse row might come within npnG2.d (1.21 um) of a filler's
       NWell at the cell's sides.
     - Medium
     - The turned row stands 3.4 um from each side. signoff drc and the
       ring-segment check run the kit's deck with its extra rules, which
       hold npnG2.d.
     - The drc check of the sign-off run, tests/segment.test
       (segment-5.1 to 5.4).
   * - Y8
     - The layout rules, section 6.1, allow only metal for connections in
       a bipolar TRANS region, while the cell puts cuts over its devices.
     - Low
     - Not fixed: the deck cannot judge it, the kit's own PCell puts its
       emitter Via1 there, and the rule's meaning for cuts is not
       disclosed.
     - Pending row ``review:kit_rules:trans_cuts``.
   * - Y9
     - LVS might not see an npn13G2V drawn with the wrong emitter length,
       and the change gave no sign-off status.
     - Medium
     - The planted fault reverse_le draws one reverse diode with a 2.5 um
       emitter, which signoff lvs catches (the reverse diodes split into
       two sizes). The cell notes give every check's result.
     - The faults check of the sign-off run, tests/faults/README.md.
   * - Y10
     - The margin with vss positive was not reported, and the string's
       first junctions take most of that peak.
     - Low
     - pulse_margin_v is printed in both directions, and the cell notes
       give it at every corner.
     - The cell notes, Figures.
   * - Y11
     - The search, the convergence sweep and the sheet solve add to the CI
       time on 2 cores.
     - Low
     - Measured in the CI run and stated in the project README.
     - ``.ci/run`` on a clean clone.
   * - Y12
     - The emitter budget was stale: the string holds 600 npn13G2
       emitters, and the reverse row 32 of npn13G2V.
     - Low
     - The cell notes give both counts and the limit of six cells a chip
       that npn13G2.bR sets.
     - The cell notes.
   * - Y13
     - Fed at one edge, the unjoined rail layers put rail metal in series:
       qg_vsslink reached 3.36 V against 2.5 V.
     - High
     - Each cell joins its rails' layers, and edge rows judge both feeds.
     - Rows ``*_vpeak_edge``, tests/layout.test 9.1 to 9.8.


The LLCDS2 study chose the ladder that qg_llcds2_4 will draw: three equal
resistors from vdd down the emitters of stages 1 to 3, with stage 4's
emitters on vss, read from the thesis's equations 23, 27, 28, 40 and 43
because the project's copy of Fig. 4.5 is text only. One reviewer, given
the requirements, the plan and the proposed choice with its study figures,
judged it before it landed. The reviewer found the reading of the thesis
sound and ran its own ngspice probes with the kit's models, whose leakage
figures matched the study's (1.32 nA at typ_25, 318 and 319 nA at 1 MOhm at
125 C, all at 1.32 V).

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 32 22

   * - Finding
     - Case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The proposal never studied the clamp row. At 100 mA with vdd
       positive the ladder clamps at 4.09 V at typ_25 and 4.11 V at
       slow_25 against 4.0 V (probe), because its emitters carry no
       current.
     - High
     - The study runs the clamp bench (benches/llcds_vclamp.sp) on every
       mapping at every locked corner in both directions, judges the
       vclamp row in both circuits' windows, and lists the miss for
       qg_llcds2_4 and qg_llcds4 (4.11 V and 4.10 V at slow_25). The
       study's figures match the probe's within 0.02 V.
     - tests/study.test (study-2.1 to 2.4, the bench against a plain
       operating point), pending rows ``quellgen:spec:llcds2_4_*`` and
       ``quellgen:spec:llcds4_*``.
   * - L2
     - The lower end of the R range, 178 kOhm, was an ideal resistor's.
       Drawn in the kit's rhigh, 178 kOhm leaks 1,711 nA at leaky_125
       (probe), because rhigh's sheet is 1020 ohm/sq at bcs and falls
       with temperature.
     - High
     - The study also runs the cell mapping with three rhigh drawn to each
       R at typ_25, at the locked corners' own rails, and the range is
       given as drawn: 300 kOhm (1,270 nA) to 4.28 MOhm, never under
       1 MOhm for the 500 nA target, aimed at 3 MOhm. The same factor,
       0.59 at leaky_125, narrows qg_llcds4's range to about 3.0 to
       3.2 MOhm, by arithmetic.
     - tests/ladder.test (ladder-6.1, rhigh at the three corners),
       tests/study.test (study-2.5, the drawn length), doc/derivation.rst,
       Window and choice for qg_llcds2_4.
   * - L3
     - The cell's search refuses every candidate, because vpeak, vclamp
       and pulse_margin_v are missed at every R, and the proposal said
       neither how R is then set nor what the search should report.
     - Medium
     - The derivation states the rule: R is set by the hot leakage with the
       drawn resistor, the reverse pulse's margin and the frame, and the
       misses stay listed. The search's own result for no passing candidate
       belongs to the cell's issue, where the search is run.
     - Pending row ``quellgen:spec:llcds2_4_*``.
   * - L4
     - With vss positive the margin worsens with the ideal R, so a larger
       R would give up margin for the stretch row.
     - Medium
     - The drawn runs report the margin at every R. With rhigh it improves
       with R (-0.71 V at 300 kOhm, -0.34 V at 3 MOhm), so the longest
       resistor the floorplan holds is taken.
     - doc/derivation.rst, the drawn table.
   * - L5
     - Every figure of the study was at 1.32 V, while the locked typ
       corners judge leakage at 1.2 V (0.56 nA at typ_25, probe).
     - Low
     - The study keeps 1.32 V for its tables, as the issue asks, and says
       so. The drawn runs are at the corners' own rails (0.558 nA at
       typ_25 and 1.2 V) and give sub and headroom at 125 C.
     - tests/rsweep.test (rsweep-2.3).
   * - L6
     - The proposal gave no inner-minimum verdict or fit for LLCDS2.
     - Low
     - Neither the sweep nor the fit finds an inner minimum on either
       ladder, and their floor onsets agree, reported as a comparison.
     - tests/optimum.test (optimum-1.4 to 1.6), pending row
       ``study:llcds2:optimum_in_band``.
