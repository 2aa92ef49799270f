Derivation of the low-leakage strings
======================================

The low-leakage diode string (LLCDS) of *ESD protection circuit design for
SiGe processes*, section 4.2.1, biases the deep N-well of each diode from
VDD through a resistor R, so that the parasitic transistors of the string
leak less than those of a conventional string. This page maps that circuit
onto the kit's npn13G2, restates the thesis's equations 1 to 20 in the
project's terms, and gives the study that decides what qg_llcds4 will be.
The thesis's figures come from a 0.18 um SiGe process and are context only.

Every diode of the project's cells is an npn13G2 base-collector junction
(base the anode, collector the cathode). In LLCDS the bias resistor must
then feed the one free terminal, the emitter. The thesis's own diode is an
N+/P-well junction in a deep N-well, which maps more directly onto the
npn13G2's emitter-base junction with the collector as the deep N-well. That
emitter-base family is run beside the cells' mapping as a comparison and is
never drawn as a cell.

Elements of Fig. 4.3 and 4.4
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Thesis element
     - Cells' mapping (base-collector)
     - Comparison (emitter-base)
     - VBIC path of the kit's model
   * - string diode, N+ (cathode) in P-well (anode)
     - npn13G2 base (anode) to collector (cathode)
     - npn13G2 base (anode) to emitter (cathode)
     - intrinsic B-C junction (IBCI, NCI and IBCN, NCN), or the B-E
       junction (IBEI, NEI and IBEN, NEN)
   * - deep N-well, the bias node fed from VDD through R
     - the emitter: one node for the string (bc_shared) or one a stage
       (bc_stage)
     - the collector: one node (eb_shared) or one a stage (eb_stage)
     - no isolating node in the cells' mapping, because the emitter sits
       inside the base
   * - parasitic n-p-n (N+, P-well, deep N-well), BJT1 to BJT4
     - the npn13G2 run inverse: the collector emits and the emitter collects
     - the npn13G2 run forward: the emitter emits and the collector collects
     - transport current IS with NF and NR, so forward beta about 250 and
       inverse beta from IBCI and IBCN
   * - vertical p-n-p (P+, deep N-well, P-substrate), held off by the deep
       N-well at VDD
     - the substrate p-n-p (base, collector, substrate), on whenever the
       string conducts
     - the same p-n-p, on once the collector node falls below its base
     - parasitic transistor ISP, NFP, with IBCIP and IBCNP for the
       collector-substrate junction
   * - R
     - rhigh (rppd where less is needed)
     - rhigh
     - r3_cmc; the study uses an ideal resistor
   * - P-substrate tie
     - ptap1 to vss
     - ptap1 to vss
     - a wire in LVS

The reverse diode of qg_string4 (four npn13G2V of Nx = 8 with a 5 um
emitter, base-collector junctions from vss to vdd) is part of every mapping
of the study, so that the pulse with vss positive takes the cell's path.

Equations 1 to 20 in the project's terms
----------------------------------------

In the cells' mapping the thesis's parasitic n-p-n is the npn13G2 run
inverse. Its emitter is the npn13G2's collector (the stage's cathode), its
base the base, and its collector, the deep N-well, the npn13G2's emitter. The
thesis's V_BE is therefore the npn13G2's V_BC, its V_BC the npn13G2's V_BE,
and its beta the npn13G2's inverse beta. The table restates each equation in
those terms and names the VBIC path that carries it.

.. list-table::
   :header-rows: 1
   :widths: 7 31 37 25

   * - Eq.
     - Thesis
     - Cells' mapping (bc_shared, bc_stage)
     - VBIC path
   * - 1
     - total leakage is the four parasitic collector currents plus the
       anode current
     - every current vdd delivers: stage 1's anode current and the current
       through R into the emitters, plus the reverse diodes' leakage, which
       the thesis has no part for
     - stage 1's B-C junction and substrate p-n-p; inverse transport of
       every stage; the npn13G2V B-C and collector-substrate leakage
   * - 2, 3
     - Ebers-Moll currents of BJT1, coefficients a11, a12, a21, a22
     - stage 1's collector and emitter currents in the same form, with the
       junctions exchanged
     - transport current IS (NF, NR) and the base currents IBCI, IBCN
       (B-C) and IBEI, IBEN (B-E)
   * - 4
     - V_BC1 = R I_b, the drop across R
     - stage 1's V_BE is R times the current R carries (all four emitters
       in bc_shared, stage 1's own in bc_stage)
     - the resistor
   * - 5, 6
     - each diode's V_BE from its current, the four adding to V_DD
     - each stage's V_BC from its current; the four add to 1.32 V
     - B-C base currents and inverse transport. The kit has no single I_s,
       because transport has an ideality near 1.01 and the non-ideal base
       current near 1.96
   * - 7, 8
     - equations 2 and 3 with 4 and 5 put in
     - the same for stage 1
     - as 2 and 3
   * - 9, 11, 13
     - I_C2 = beta2 I_E1, I_C3 = beta2 beta3 I_E1, I_C4 = beta2 beta3 beta4
       I_E1
     - each stage's emitter current is its inverse beta times its base
       current. Exactly, stage 3's base current is (1 + beta2) I_E1, and
       stage 1's collector-substrate leakage is taken from the chain
     - inverse transport over IBCI and IBCN
   * - 10, 12, 14
     - beta from the base width, rising as V_BE nears V_bi
     - inverse beta against the stage's V_BC
     - not carried as written. VBIC's base-width term is the reverse Early
       voltage VER (fitted 5.4 to 5.6 V, about 20% at 1 V). The kit's beta
       moves with V_BC through the non-ideal base current IBCN (NCN 1.96),
       from 0.5 at 0.3 V to 22 at 0.5 V at typ_25
   * - 15
     - sum of the chain
     - sum of the emitter currents
     - as 9
   * - 16
     - I_E1 in closed form, assuming BJT1 saturated and BJT2 to BJT4 active
     - singular with the kit's device: it divides by a11/I_s - 1, and the
       diode is the junction whose own term is a11
     - none
   * - 17, 18, 19
     - a11 and a12 from doping and diffusion; I_B1 = I_E1 - I_C1
     - a11 and a12 fitted from IS, IBCI and IBCN; stage 1's anode current
     - IS, IBCI, IBCN. Reciprocity is broken slightly, because NF and NR
       differ (a12 7.97e-17 A against a21 6.81e-17 A at typ_25)
   * - 20
     - total leakage (1 + beta2 + beta2 beta3 + beta2 beta3 beta4) I_E1 =
       f(R), whose least is the optimum R
     - the same sum, evaluated by the fit with its fitted coefficients
     - as 2 to 15

The kit's model has paths that the thesis does not use. The substrate
p-n-p (ISP, NFP) stays on in every stage, because there is no deep N-well to
hold it off. The collector-substrate reverse leakage (IBCIP, IBCNP) is in no
equation, yet it sets most of the substrate current at 125 C. VBIC carries
no emitter-base breakdown, so the headroom bench and pulse_margin_v judge
that junction. ngspice puts gmin (1e-12 S) across every junction.

The model lacks the thesis's equation 10. The thesis's inner optimum rests
on it and on the closed form of equations 16 and 20, so whether silicon
would show an inner minimum cannot be said from these models. Every result
below is the kit model's, and every figure of equation 20's closed form is
a comparison only.

Mapping study
-------------

``make study`` runs ``tclsh src/study.tcl``. For each mapping it writes a
string of four stages of M npn13G2 (Nx = 10, ideal wires, M = 15 and M = 1)
with the reverse diode, and runs

* the R sweep (benches/llcds_rsweep.sp): one operating point at each of 25
  values of R from 1 kOhm to 1 GOhm (4 a decade) and one with R open, at
  typ_25, typ_125 and leaky_125 with the rail at 1.32 V, and at leaky_125's
  models at 25 C, printing the current that vdd delivers (leak_na), the
  substrate current (sub_na) and every net's voltage, from which each point's
  headroom is judged (collector-emitter against BVCEO on every device whose
  base is not its emitter);
* the pulse (benches/llcds_tlp.sp): the 1.33 A, 100 ns pulse at slow_25 in
  both directions at each decade of R, with vpeak_v and pulse_margin_v.

The tables go to build/study/llcds.txt and the sweep files to
build/study/rsweep/MAPPING/MSIZE/CORNER.csv. The whole study is 128 ngspice
runs and takes about 25 s on 8 cores. The figures below are those of the
``make study`` run of 2026-12-23 at commit 6f7b138.

The mappings are these.

.. list-table::
   :header-rows: 1
   :widths: 6 14 60 20

   * - Label
     - Name
     - Circuit
     - Part
   * - a
     - bc_shared
     - base-collector diodes, every emitter on one node fed from vdd
       through R
     - candidate
   * - b
     - bc_stage
     - base-collector diodes, one emitter node a stage, each through its
       own R from vdd
     - candidate
   * - c1
     - bc_tied
     - base-collector diodes, each emitter tied to its base (qg_string4's
       circuit)
     - reference
   * - c2
     - bc_floating
     - base-collector diodes with floating emitters
     - reference
   * - d1
     - eb_shared
     - emitter-base diodes, every collector on one node fed from vdd
       through R (the thesis's Fig. 4.4)
     - comparison
   * - d2
     - eb_stage
     - emitter-base diodes, one collector node a stage, each through its
       own R
     - comparison
   * - d3
     - eb_floating
     - emitter-base diodes with floating collectors
     - comparison
   * - d4
     - eb_diode
     - emitter-base diodes, each collector tied to its base (a
       diode-connected HBT)
     - comparison

Leakage
~~~~~~~

Total leakage in nA (every current that vdd delivers), 15 npn13G2 a stage,
rail 1.32 V.

.. list-table::
   :header-rows: 1

   * - Mapping
     - Corner
     - 1k
     - 10k
     - 100k
     - 1M
     - 10M
     - 100M
     - 1G
     - open
   * - a bc_shared
     - typ_25
     - 4.99
     - 4.99
     - 4.98
     - 4.97
     - 4.88
     - 3.47
     - 1.49
     - 1.33
   * -
     - typ_125
     - 203,000
     - 34,800
     - 5,370
     - 2,510
     - 2,330
     - 2,310
     - 2,310
     - 2,310
   * -
     - leaky_125
     - 239,000
     - 37,700
     - 5,990
     - 3,210
     - 3,040
     - 3,030
     - 3,020
     - 3,020
   * - b bc_stage
     - typ_25
     - 4.99
     - 4.99
     - 4.99
     - 4.98
     - 4.95
     - 4.64
     - 2.53
     - 0.535
   * -
     - typ_125
     - 305,000
     - 132,000
     - 15,300
     - 2,270
     - 319
     - 85.1
     - 63.7
     - 61.4
   * -
     - leaky_125
     - 530,000
     - 134,000
     - 15,900
     - 2,280
     - 319
     - 84.5
     - 63.1
     - 60.8
   * - c1 bc_tied
     - typ_25, typ_125, leaky_125
     - 0.97, 844, 1,050
     -
     -
     -
     -
     -
     -
     -
   * - c2 bc_floating
     - typ_25, typ_125, leaky_125
     - 0.535, 61.4, 60.8
     -
     -
     -
     -
     -
     -
     -
   * - d1 eb_shared
     - typ_25
     - 2,070
     - 1,830
     - 1,040
     - 254
     - 38.8
     - 11.2
     - 9.17
     - 8.97
   * -
     - leaky_125
     - 379,000
     - 59,400
     - 28,700
     - 27,500
     - 27,400
     - 27,400
     - 27,400
     - 27,400
   * - d2 eb_stage
     - typ_25
     - 2,100
     - 2,010
     - 1,660
     - 1,150
     - 135
     - 19.2
     - 2.53
     - 0.317
   * -
     - leaky_125
     - 1,330,000
     - 154,000
     - 20,200
     - 2,360
     - 312
     - 81.1
     - 60.1
     - 57.8
   * - d3 eb_floating
     - typ_25, typ_125, leaky_125
     - 0.317, 58.1, 57.8
     -
     -
     -
     -
     -
     -
     -
   * - d4 eb_diode
     - typ_25, typ_125, leaky_125
     - 0.459, 710, 888
     -
     -
     -
     -
     -
     -
     -

Every mapping's leakage falls with R, or stays flat where it has no R, at
every corner. The least-leakage picker (below) finds no inner minimum on any
sweep, for 15 devices a stage and for one. With one node for the string
(bc_shared) the leakage settles from about 1 MOhm at 125 C, at 2.31 uA at
typ_125 and 3.02 uA at leaky_125, because stage 1's base-emitter junction
feeds the shared emitter node from vdd and stage 4 runs inverse from that
node into vss (design review C3). Neither path passes through R. With one
node a stage (bc_stage) the leakage above the floor is set by R: at 125 C
about 2.5 V divided by R, so it falls a decade for each decade of R until
it reaches the floating string's 61 nA near 40 MOhm. At typ_25 the current
that R carries is the inverse transistors' own, about 5 nA, and it starts to
fall only above 100 MOhm, where it drops about 0.5 V across R.

One npn13G2 a stage leaks less, but the same shape holds: bc_shared settles
at 157 nA at typ_125 and 204 nA at leaky_125 (the 201 nA a device of design
review C3), and bc_stage falls to 7.0 nA open.

Substrate current stays under 1.5 uA for both candidates at every R (at
most 409 nA for bc_stage at 1 kOhm and 395 nA for bc_shared at 1 GOhm, both
at leaky_125). The emitter-base family's shared collector node pulls the
substrate p-n-p on: eb_shared draws 4.8 uA into the substrate at leaky_125
above 1 MOhm.

Headroom
~~~~~~~~

Least headroom margin in V at leaky_125's models and 1.32 V, 15 devices a
stage, and the junction that sets it.

.. list-table::
   :header-rows: 1

   * - Mapping
     - Temperature
     - 1k
     - 10k
     - 100k
     - 1M
     - 10M
     - 100M
     - 1G
     - Set by (1k; 1G)
   * - a bc_shared
     - 25 C
     - 0.067
     - 0.067
     - 0.068
     - 0.074
     - 0.138
     - 0.382
     - 0.411
     - stage 4 E-B; stage 4 E-B
   * -
     - 125 C
     - 0.438
     - 0.511
     - 0.570
     - 0.591
     - 0.593
     - 0.593
     - 0.593
     - stage 4 E-B
   * - b bc_stage
     - 25 C
     - 0.067
     - 0.067
     - 0.068
     - 0.073
     - 0.128
     - 0.494
     - 0.976
     - stage 4 E-B; stage 2 E-B
   * -
     - 125 C
     - 0.592
     - 0.614
     - 0.830
     - 0.931
     - 1.40
     - 1.40
     - 1.40
     - stage 3 E-B; stage 1 C-E
   * - d1 eb_shared
     - 25 C
     - 0.086
     - 0.123
     - 0.244
     - 0.370
     - 0.488
     - 0.558
     - 0.568
     - stage 4 C-E
   * - d2 eb_stage
     - 25 C
     - 0.087
     - 0.133
     - 0.439
     - 0.622
     - 0.678
     - 0.959
     - 1.19
     - stage 4 C-E; stage 1 C-E

With R small, each emitter of the base-collector candidates sits near vdd,
so stage 4's emitter-base junction stands about 0.93 V in reverse against
BVEBO 1.0 V. The margin is least at 25 C, because at 125 C more current
drops across R (design review B5), and the 0.2 V row is met only from
31.6 MOhm for both candidates. The emitter-base family's stage 4 collector
stands 1.28 V above its grounded emitter at 10 kOhm and 25 C, 0.12 V from
BVCEO (design review D5). qg_string4's circuit keeps 5.68 V, set by the
reverse diodes.

Pulse
~~~~~

The 1.33 A pulse at slow_25 with ideal wires, 15 devices a stage. The
peak hardly moves with R (within 0.05 V from 1 kOhm to 1 GOhm), so one
figure stands for the sweep, and pulse_margin_v is given at its least.

.. list-table::
   :header-rows: 1

   * - Mapping
     - vpeak_v, vdd positive
     - pulse_margin_v, vdd positive
     - vpeak_v, vss positive
     - pulse_margin_v, vss positive
   * - a bc_shared
     - 4.53
     - -0.34 (stage 4 E-B)
     - 2.72
     - -0.83 (stage 1 E-B)
   * - b bc_stage
     - 8.11
     - -1.11 (reverse diode B-C)
     - 2.72
     - -0.91 (stage 1 C-E)
   * - c1 bc_tied
     - 6.14
     - 0.86 (reverse diode B-C)
     - 2.72
     - 1.49
   * - c2 bc_floating
     - 8.11
     - -1.11
     - 2.72
     - -0.91
   * - d1 eb_shared
     - 4.09
     - -0.77 (stage 4 C-E)
     - 2.72
     - -0.37 (stage 1 E-B)
   * - d2 eb_stage
     - 6.77
     - 0.23
     - 2.72
     - -0.38 (stage 1 E-B)
   * - d3 eb_floating
     - 6.77
     - 0.23
     - 2.72
     - -0.39
   * - d4 eb_diode
     - 5.11
     - 0.12 (stage 1 C-E)
     - 2.69
     - -1.27 (stage 1 E-B)

No R both blocks the nanoamperes at the rail and passes the amperes of the
pulse, because the two currents differ by more than eight decades. bc_stage's
emitters therefore carry no pulse current at any R of the study, and the
string peaks as the floating one does, at 8.11 V, which also takes the
npn13G2V reverse diodes 1.1 V past BVCBO. bc_shared peaks at only 4.53 V,
because the pulse takes stage 1's base-emitter junction and stage 4's
inverse transistor through the shared node, but that path drives stage 4's
emitter-base junction 0.34 V past BVEBO, outside the model's range.

Window and choice
~~~~~~~~~~~~~~~~~

The study judges the locked rows of qg_llcds4 with its own figures: ideal
wires and 1.32 V at every leakage corner, which is harder than the locked
typ corners' 1.2 V. No candidate meets every row at any R.

.. list-table::
   :header-rows: 1

   * - Row
     - a bc_shared
     - b bc_stage
   * - leak_cold (2 nA at typ_25)
     - met at 1 GOhm only (1.49 nA)
     - missed at every R (2.53 nA at 1 GOhm)
   * - leak_hot (1500 nA at 125 C)
     - missed at every R (floor 3.02 uA)
     - met from 1.78 MOhm
   * - sub (1500 nA)
     - met
     - met
   * - headroom (0.2 V at 25 and 125 C)
     - met from 31.6 MOhm
     - met from 31.6 MOhm
   * - vpeak (6.5 V at slow_25)
     - met (4.53 V)
     - missed at every R (8.11 V)
   * - pulse_margin_v (the search's 0.2 V)
     - missed (-0.34 V)
     - missed (-1.11 V)

The largest rhigh resistance the frame can hold bounds R from above. At
1300 ohm/sq, 0.5 um wide with 0.18 um between bends, the whole 80 x 180 um
frame would hold 55 MOhm, and the 3,358 um2 that the outlines of 60
npn13G2 and the four npn13G2V leave hold 12.8 MOhm, before any strap, tie
or resistor end. That is at most 12.8 MOhm for bc_shared's one resistor and
3.2 MOhm for each of bc_stage's four. The headroom row's 31.6 MOhm lies
above both.

qg_llcds4 takes bc_stage, one emitter node a stage, each fed through its own
rhigh from vdd. The bias resistor exists to cut the hot leakage, and
bc_stage is the one candidate that meets leak_hot, from 1.78 MOhm, inside
the 3.2 MOhm that the frame allows a resistor. Its R range is therefore
1.78 to 3.2 MOhm a stage. In that range it misses leak_cold (about 4.98 nA
at 1.32 V), the headroom row (about 0.08 V at 25 C, stage 4's emitter-base
junction) and vpeak (8.11 V, with no wiring), and these stay listed. bc_shared's leakage
floor and the breakdown in its pulse path are set by the circuit, and no
R moves them.

Emitter-base comparison
~~~~~~~~~~~~~~~~~~~~~~~

The diode-connected HBT string (eb_diode) is the one comparison mapping
that would gain. It leaks 0.46 nA at typ_25 and 888 nA at leaky_125, below
qg_string4's circuit (0.97 nA and 1,050 nA), and peaks at 5.11 V against
6.14 V, which would leave the wiring about four times the room under the
6.5 V row (1.05 ohm against 0.27 ohm at 1.33 A). It would risk the
emitter-base junctions: with vss positive they share the reverse diode's
2.69 V unevenly, and stage 1's reaches 2.27 V against BVEBO 1.0 V, outside
the model. The thesis's own structure (eb_shared) has no inner minimum and
settles at 8.97 nA open at typ_25 and 27.4 uA at leaky_125, because the
npn13G2's forward beta near 250 takes the place of the thesis's weak
parasitic n-p-n (design review D1).

The review probes of the plan and the study
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Probe figure (kit hbt models, M = 15, 1.32 V, ideal wires)
     - Study
     - Verdict
   * - bc_shared: floor near 3.0 uA at leaky_125 above 1 MOhm
     - 3.21 uA at 1 MOhm, 3.02 uA at 1 GOhm
     - confirmed
   * - bc_stage: 4.97 nA at typ_25 and 134 uA at leaky_125 at 10 kOhm
     - 4.99 nA and 134 uA
     - confirmed
   * - bc_stage: 81 nA at 100 MOhm, 0.52 nA and 58 nA open
     - 84.5 nA, 0.535 nA and 60.8 nA
     - confirmed within 5%
   * - bc_stage, emitter-base family: no inner minimum
     - none on any sweep
     - confirmed
   * - eb_shared: 9.0 nA at typ_25 and 27.4 uA at leaky_125
     - 8.97 nA and 27.4 uA open
     - confirmed
   * - eb_stage: 0.30 nA and 55 nA open
     - 0.317 nA and 57.8 nA
     - confirmed within 6%
   * - eb_diode: 0.44 nA at typ_25, 885 nA at leaky_125, 5.11 V at slow_25
     - 0.459 nA, 888 nA, 5.11 V
     - confirmed
   * - eb_shared: stage 4 C-E 1.28 V at 10 kOhm, 25 C (0.12 V margin)
     - 0.123 V margin
     - confirmed
   * - qg_string4's circuit: 6.15 V at slow_25
     - 6.14 V
     - confirmed

R sweep and picker
------------------

``tclsh src/rsweep.tcl bc_stage`` sweeps the cell's mapping at typ_25,
typ_125 and leaky_125 (15 devices a stage, 1.32 V) into
build/rsweep/bc_stage/CORNER.csv and prints the least-leakage picker's
verdict on each. The picker (src/picker.tcl) returns the inner minimum with
its neighbours, or 'no inner minimum' at the lower end, at the upper end,
at both ends or flat, and never puts an end point under an optimum. A point
within 1% of the least counts as level with it. The floor onset is the least
R at which the leakage comes within a factor 2 of the leakage with R open,
interpolated in log R against log leakage.

.. list-table::
   :header-rows: 1

   * - Corner
     - Picker
     - Leakage open
     - Floor onset
   * - typ_25
     - no inner minimum, at the upper end (2.53 nA at 1 GOhm)
     - 0.535 nA
     - beyond 1 GOhm
   * - typ_125
     - no inner minimum, at the upper end (63.7 nA at 1 GOhm)
     - 61.4 nA
     - 40.6 MOhm
   * - leaky_125
     - no inner minimum, at the upper end (63.1 nA at 1 GOhm)
     - 60.8 nA
     - 41.0 MOhm

Independent fit
---------------

The fit predicts the cell mapping's leakage against R from single-device
sweeps alone, before the cell's sweep is read, so that the sweep's verdict
is checked by a second, independent calculation.

.. list-table::
   :header-rows: 1

   * - Command
     - Output
   * - ``tclsh fit/devices.tcl``
     - build/fit/devices/CORNER/NAME.csv, 21 ngspice sweeps of one npn13G2
       (Nx = 10) and one npn13G2V (Nx = 8, le = 5 um) at typ_25, typ_125 and
       leaky_125, about 5 s
   * - ``python3 fit/llcds_fit.py --devices build/fit/devices --out build/fit/prediction.json``
     - the fitted parameters, their errors and the predicted curves, about
       4 s
   * - ``tclsh src/optimum.tcl`` (run by ``make study``)
     - both of the above into build/optimum, then the bc_stage sweep at the
       three corners, and the comparison

The sweeps are the forward and inverse Gummel plots (0 to 1.0 V), each
junction in reverse (to 1.5 V), output curves against V_CE and V_EC at
0.3, 0.45 and 0.6 V, and the npn13G2V's reverse leakage, each with every
terminal current including the substrate's. The device decks tighten
ngspice's abstol to 1e-18 A and vntol to 1e-10 V, because at the defaults a
dc sweep stopped up to 5.5% off the converged current below 1 nA.

The fit (scipy least_squares in log current) takes the Ebers-Moll form of
equations 2 and 3 in transport form with the departures that the sweeps
show: ideality factors, ideal and non-ideal base currents on each junction
(which carry beta's dependence on bias), Early voltages, the substrate
p-n-p, the collector-substrate junction, the junctions' shunt conductance
(gmin) and a weak avalanche term that never acts in the string. Junctions
are fitted within 0.65 V forward and 1.5 V reverse, and judged within 0.6 V
forward and 1.4 V reverse, the range the string uses.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_25
     - typ_125
     - leaky_125
   * - IS (A)
     - 9.05e-17
     - 4.45e-12
     - 5.61e-12
   * - forward beta at 0.3 and 0.5 V
     - 9.0, 363
     - 254, 421
     - 409, 775
   * - inverse beta at 0.3 and 0.5 V
     - 0.53, 21.9
     - 12.4, 108
     - 15.6, 136
   * - worst error over the string's range
     - 0.98% (B-C reverse)
     - 2.7% (inverse output)
     - 3.0% (inverse output)

The 125 C errors are largest at 0.6 V forward, where the kit's series
resistances, which the fit leaves out, begin to act. The string reaches only
0.55 V forward on any junction.

The prediction solves the string's node equations (equations 1, 4 to 6 and
9 to 15 as Kirchhoff's laws, with Newton's method from 1 kOhm upward) at 16
points a decade from 1 kOhm to 1 GOhm, on to 10 TOhm, and with R open. A
curve has an inner minimum when an interior point lies more than 1% below
both ends. Without one, the floor is the leakage with R open, the onset the
least R at which the leakage comes within a factor 2 of it, and the band
runs from the onset at a factor 4 to the onset at a factor 1.25. These rules
are fixed in fit/llcds_fit.py and written into the prediction.

The closed form of equation 20, with the fitted coefficients, holds only in
narrow ranges: for bc_shared at typ_125 from 1 to 1.8 kOhm (0.95 of the
solved total) and at typ_25 from 18 to 87 MOhm (0.18 to 0.24). For
bc_stage it never holds. Elsewhere it is off by up to four decades, because
stage 1's V_BE rises to 0.55 V and stage 2's emitter-base junction turns
forward, so neither of the thesis's assumed regions holds.

The fit against the sweep, bc_stage with 15 devices a stage at 1.32 V
(``tclsh src/optimum.tcl`` at commit 4cb04b1):

.. list-table::
   :header-rows: 1

   * - Corner
     - Sweep
     - Fit
     - Verdict
   * - typ_25
     - no inner minimum; 0.535 nA open; onset beyond 1 GOhm
     - no inner minimum; 0.535 nA open; onset 4.67 GOhm, band 1.39 to
       18.5 GOhm
     - agree (both beyond the sweep)
   * - typ_125
     - no inner minimum; 61.4 nA open; onset 40.6 MOhm
     - no inner minimum; 61.4 nA open; onset 39.8 MOhm, band 13.9 to
       153 MOhm
     - agree
   * - leaky_125
     - no inner minimum; 60.8 nA open; onset 41.0 MOhm
     - no inner minimum; 60.8 nA open; onset 40.1 MOhm, band 14.0 to
       155 MOhm
     - agree

The fit also predicts bc_shared without an inner minimum at every corner,
settling at 2.29 uA at typ_125 and 2.99 uA at leaky_125.

Both agree that neither candidate has an inner minimum at 25 or 125 C, so the
plan's requirement that the sweep's optimum lie in the fit's band cannot be
met as stated, and it stays listed in signoff/pending. The physics is that
the bias resistor only adds a path from vdd into each stage's emitter, which
the inverse transistors draw from, and opening it removes that path, so the
leakage is least with R open. The agreement on the floor onset is a
comparison, not an optimum.

Checks of the figures
---------------------

Each kind of figure on this page that signoff does not simulate again is
checked at one point or more by a second calculation.

.. list-table::
   :header-rows: 1

   * - Figure
     - Checked against
     - Test
   * - leakage at a point of the R sweep
     - a plain operating point with R set by .param, within 0.1%, at
       10 kOhm and 10 MOhm, whose leakages differ more than a hundredfold
     - tests/rsweep.test, rsweep-4.2
   * - leakage with R open
     - the floating-emitter string, within 0.1%
     - rsweep-4.3
   * - the leakage curve and the floor
     - the fit's solution, within 5% at every decade of R and with R open,
       at each corner
     - tests/optimum.test, optimum-1.3
   * - floor onset
     - interpolations worked out in the test's comments
     - tests/picker.test, picker-4.1 and 4.7
   * - the fit's solver
     - a closed-form calculation of a string of one tied-emitter device a stage from the
       fitted equation, within 1%
     - tests/fit.test, fit-2.1
   * - the fit's device equations
     - the 21 single-device sweeps, within 4%
     - fit-1.1
