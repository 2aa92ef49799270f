Derivation of the low-leakage strings
======================================

The low-leakage diode string (LLCDS) of *ESD protection circuit design for
SiGe processes*, section 4.2.1, biases the deep N-well of each diode from
VDD through a resistor R, so that the parasitic transistors of the string
leak less than those of a conventional string. LLCDS2, section 4.2.2, feeds
the deep N-wells down a ladder of resistors instead. This page maps both
circuits onto the kit's npn13G2, restates the thesis's equations 1 to 44 in
the project's terms, and gives the studies that decide what qg_llcds4 and
qg_llcds2_4 will be. The thesis's figures come from a 0.18 um SiGe process
and are context only.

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
build/study/rsweep/MAPPING/MSIZE/CORNER.csv. The LLCDS study alone is 128
ngspice runs and took about 25 s on 8 cores. The figures below are those of the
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
typ corners' 1.2 V. No candidate meets every row at any R. The clamp voltage
(benches/llcds_vclamp.sp, the current swept up from zero to 100 mA at each
corner) joined the study at commit b385f28, and its figures come from that
run.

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
   * - vclamp (4.0 V at 100 mA, either way, every corner)
     - met (3.10 V)
     - missed at every R (4.12 V at slow_25)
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
junction), vpeak (8.11 V, with no wiring) and vclamp (4.08 V at typ_25 and
4.10 V at slow_25 at 100 mA), and these stay listed. bc_shared's leakage
floor and the breakdown in its pulse path are set by the circuit, and no
R moves them. These R are ideal. Drawn in rhigh, a resistor acts as 0.59 of
its typ_25 value at leaky_125 (tests/ladder.test, ladder-6.1), so the
1.78 MOhm that leak_hot needs there is 3.0 MOhm drawn, which leaves
qg_llcds4 the narrow range 3.0 to 3.2 MOhm. That figure is the arithmetic of
the factor, not a simulation of bc_stage with rhigh.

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
     - both of the above into build/optimum, then the sweeps of bc_stage,
       bc_ladder and bc_ladder4 at the three corners, and the comparison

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

LLCDS2 ladder
-------------

In LLCDS2 the first resistor feeds stage 1's deep N-well from VDD, and each
further resistor feeds the next stage's deep N-well from the one above, so
that the drop down the ladder lowers each parasitic transistor's
collector-emitter voltage and its gain. The project's copy of the thesis is
text only, so the circuit of Fig. 4.5 is read from its equations. Equation
23 puts the first resistor between VDD and stage 1's node, equations 27 and
28 let the second resistor's current feed stages 2 and 3 only, equation 40
puts stage 4's node on ground, and equation 43 counts no current from the
ladder to ground. The ladder therefore holds three resistors of the same R,
and the fourth transistor has its collector on the cathode rail. The
equations alone do not say whether stages 2 and 3 have nodes of their own,
because equation 28 holds either way. Separate nodes rest on the text's
"every resistance connects between the collector of one parasitic bipolar
and the collector of the next".

In the cells' mapping the bias node of a stage is its emitters, as in
LLCDS, and the emitter-base ladder, with the resistors between consecutive
collector nodes, is run beside it as a comparison only. The other reading,
with a fourth resistor from stage 3's node to stage 4's and stage 4's node
on nothing else, is run as a second candidate.

.. list-table::
   :header-rows: 1
   :widths: 6 14 60 20

   * - Label
     - Name
     - Circuit
     - Part
   * - e1
     - bc_ladder
     - base-collector diodes, rbias1 from vdd to stage 1's emitters, rbias2
       and rbias3 on to stage 2's and stage 3's, stage 4's emitters on vss
     - candidate (the thesis's reading)
   * - e2
     - bc_ladder4
     - base-collector diodes, four resistors down to stage 4's emitters,
       which have nothing else on them
     - candidate
   * - d5
     - eb_ladder
     - emitter-base diodes, the same three resistors down the collector
       nodes, stage 4's collectors on vss
     - comparison

A resistor from the last node to vss would add a static current of 1.32 V
over 4R, 330 nA at 1 MOhm, which equation 43 does not have, so that reading
is not run. Every mapping carries qg_string4's reverse diode, as in the LLCDS
study.

Equations 21 to 44 in the project's terms
-----------------------------------------

The thesis's transistor is again the npn13G2 run inverse. Its V_BE is the
stage's anode less its cathode, and its V_BC the anode less the stage's
emitter node. The table follows bc_ladder.

.. list-table::
   :header-rows: 1
   :widths: 7 31 37 25

   * - Eq.
     - Thesis
     - Cells' mapping (bc_ladder)
     - VBIC path
   * - 21, 22
     - total leakage I_b + I_A, with I_A the anode current, BJT1's base
       current
     - every current vdd delivers: rbias1's current I_b, the 15 bases of
       stage 1, and the reverse diodes' leakage, which the thesis has no
       part for
     - the resistor; stage 1's base currents IBCI, IBCN, IBEI, IBEN and
       the substrate p-n-p's emitter current (ISP); the npn13G2V B-C
       leakage
   * - 23, 30
     - V_1 = VDD - R I_b, and V_BC1 = R I_b
     - e1 = vdd - R I_b, so stage 1's V_BE is R I_b
     - the resistor
   * - 24
     - R I_b below V_BE1, from which BJT1, 2 and 4 are taken as saturated
       and BJT3 as active
     - stage 1's V_BE below its V_BC. It holds up to 562 MOhm at typ_25 and
       up to 316 kOhm at typ_125 and leaky_125
     - none; the regions are read from the bench
   * - 25, 26
     - Ebers-Moll currents of BJT1
     - stage 1's currents with the junctions exchanged, as equations 2
       and 3
     - IS (NF, NR), IBCI, IBCN, IBEI, IBEN
   * - 27, 28, 29
     - I_b = I_C1 + I_2, I_2 = I_C2 + I_C3
     - Kirchhoff's law at e1 and e2: rbias1's current feeds stage 1's
       emitters and rbias2, whose current feeds stage 2's emitters and
       rbias3, which feeds stage 3's. In bc_ladder4 rbias3 also feeds
       rbias4, which the thesis has no term for
     - inverse transport and the B-E base currents of each stage
   * - 31, 35
     - each V_BE from its current and one I_s
     - each stage's V_BC from its current. The kit has no single I_s, as
       for equations 5 and 6
     - B-C base currents and inverse transport
   * - 32, 33
     - equations 25 and 26 with V_BC1 = R I_b
     - the same for stage 1
     - as 25
   * - 34
     - V_BC2 = R I_b + R I_2
     - stage 2's V_BE is R I_b + R I_2 less stage 1's voltage, because
       stage 2's anode sits one stage below vdd. The thesis leaves that
       voltage out, so it has stage 2 saturated at any R, where the bench
       has it active until the ladder drops more than a stage's voltage
     - the resistors
   * - 36, 37
     - equations 25 and 26 for BJT2
     - the same for stage 2
     - as 25
   * - 38, 39
     - BJT3 active, I_C3 = beta3 I_B3, beta3 from the base doping and V_bi
     - stage 3's emitter current is its inverse beta times its base
       current
     - not carried as written, as equation 10: VBIC has no doping or V_bi
       term, and the inverse beta comes from IBCI and IBCN over IS
   * - 40, 41, 42
     - BJT4's collector on ground, V_BE4 = V_BC4
     - stage 4's emitters and collectors both on vss, so its two junctions
       share the stage's voltage exactly
     - both base currents and the substrate p-n-p
   * - 43
     - I_A + I_b = I_A + I_C1 + I_C2 + I_C3 = I_E1 + I_C2 + I_C3
     - the first form is Kirchhoff's law at vdd. The last is short by
       stage 1's substrate current, because the npn13G2's emitter current
       is its base and collector currents less the current into bn
     - the substrate p-n-p (ISP) and the collector-substrate junction
   * - 44
     - the total in closed form f(R), from 33, 37 and 39
     - a comparison only, because it rests on equation 24's regions
     - as 25 to 39

LLCDS2 study
------------

``make study`` runs the ladders with the LLCDS mappings through the same
benches, at 15 npn13G2 a stage only, and writes build/study/llcds2.txt. The
whole study, LLCDS and LLCDS2 with the clamp runs and the drawn cell
mapping, is 368 ngspice runs and takes about a minute on 8 cores. The
figures below are those of the ``make study`` run of 2026-12-23 at commit
917b57a, and the clamp voltage and the drawn mapping those of the run at
b385f28, which left the earlier tables unchanged. Each operating point's net voltages are
printed as their difference from the rail, because ngspice's echo gives
six digits and stage 1's drop at 1 kOhm and 25 C is about 1 uV.

Leakage
~~~~~~~

Total leakage in nA, 15 npn13G2 a stage, rail 1.32 V, with the LLCDS
mapping that qg_llcds4 takes beside.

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
   * - e1 bc_ladder
     - typ_25
     - 1.32
     - 1.32
     - 1.32
     - 1.32
     - 1.32
     - 1.27
     - 0.779
     - 0.535
   * -
     - typ_125
     - 2,150
     - 2,120
     - 1,700
     - 318
     - 85.3
     - 63.6
     - 61.6
     - 61.3
   * -
     - leaky_125
     - 2,780
     - 2,740
     - 1,880
     - 319
     - 84.7
     - 63.0
     - 61.0
     - 60.8
   * - e2 bc_ladder4
     - typ_25
     - 4.99
     - 4.99
     - 4.98
     - 4.95
     - 4.70
     - 3.14
     - 0.856
     - 0.535
   * -
     - typ_125
     - 185,000
     - 27,300
     - 3,160
     - 386
     - 94.1
     - 64.6
     - 61.7
     - 61.4
   * -
     - leaky_125
     - 213,000
     - 28,100
     - 3,190
     - 387
     - 93.5
     - 64.1
     - 61.1
     - 60.8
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
   * - d5 eb_ladder
     - typ_25
     - 9.13
     - 9.12
     - 9.07
     - 8.63
     - 6.31
     - 2.32
     - 0.576
     - 0.375
   * -
     - leaky_125
     - 20,100
     - 9,990
     - 2,080
     - 313
     - 82.1
     - 60.7
     - 58.8
     - 58.6

Putting stage 4's emitters on vss removes the path that dominates bc_stage
at small R, where stage 4's inverse transistor draws from an emitter node
held near vdd. bc_ladder leaks 1.32 nA at typ_25 up to 10 MOhm, below the
2 nA row, and its hot leakage falls with R to the floating string's 61 nA.
The substrate current of bc_ladder stays under 1.5 uA at every R (at most
363 nA, at 1 kOhm and leaky_125). eb_ladder draws 3.49 uA there and falls
under 300 nA from 100 kOhm.

The least-leakage picker finds no inner minimum on any ladder sweep. Every
one falls to the leakage with R open, at the upper end.

.. list-table::
   :header-rows: 1

   * - Mapping
     - typ_25: open, onset
     - typ_125: open, onset
     - leaky_125: open, onset
   * - e1 bc_ladder
     - 0.535 nA, 395 MOhm
     - 61.3 nA, 4.19 MOhm
     - 60.8 nA, 4.24 MOhm
   * - e2 bc_ladder4
     - 0.535 nA, 589 MOhm
     - 61.4 nA, 5.36 MOhm
     - 60.8 nA, 5.41 MOhm
   * - d5 eb_ladder
     - 0.375 nA, 550 MOhm
     - 58.9 nA, 4.27 MOhm
     - 58.6 nA, 4.32 MOhm

LLCDS2 against LLCDS
~~~~~~~~~~~~~~~~~~~~

The thesis states that LLCDS2 leaks less than LLCDS. The study checks it at
every point of the sweep (25 values of R and R open) and counts a point
within 1% as level.

.. list-table::
   :header-rows: 1

   * - Ladder against LLCDS
     - typ_25
     - typ_125
     - leaky_125
     - Verdict
   * - bc_ladder against bc_stage
     - 0.27 to 0.31
     - 0.007 to 0.97
     - 0.005 to 0.97
     - held at every R, level with R open, where both are the floating
       string
   * - bc_ladder against bc_shared
     - 0.27 to 0.60
     - 0.011 to 0.32
     - 0.012 to 0.31
     - held at every point
   * - bc_ladder4 against bc_stage
     - 0.31 to 1.0, level from 1 kOhm to 1.78 MOhm
     - 0.17 to 0.97
     - 0.16 to 0.97
     - not held at 25 C
   * - eb_ladder against eb_shared (Fig. 4.4)
     - 0.004 to 0.26
     - 0.003 to 0.19
     - 0.002 to 0.18
     - held at every point
   * - eb_ladder against eb_stage
     - 0.004 to 0.23
     - 0.011 to 0.98
     - 0.015 to 0.98
     - held at every R. With R open eb_ladder leaks 18% more at typ_25
       and 1.4% more at 125 C, because stage 4's collector is on vss

The ratios are the ladder's leakage over the LLCDS mapping's at the same R,
least and greatest over the 25 values of R. The claim holds for the thesis's reading of the ladder against either LLCDS
base-collector mapping, at every R and corner. It fails for the four-resistor
reading at 25 C below 1.78 MOhm, where stage 4's emitter-base junction
stands reversed at 0.94 V as in bc_stage.

Regions
~~~~~~~

Each stage's region is read from the bench's operating point with the
thesis's junctions (a junction is forward at any positive voltage, as
equation 24 counts it): s saturated, a active, i inverse, o off. The
thesis assumes ssas.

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
   * - e1 bc_ladder
     - typ_25
     - saas
     - saas
     - saas
     - saas
     - saas
     - saas
     - ssss
     - ssss
   * -
     - typ_125
     - saas
     - saas
     - ssss
     - ssss
     - ssss
     - ssss
     - ssss
     - ssss
   * - e2 bc_ladder4
     - typ_25
     - saaa
     - saaa
     - saaa
     - saaa
     - saaa
     - ssss
     - ssss
     - ssss
   * -
     - typ_125
     - sssa
     - ssss
     - ssss
     - ssss
     - ssss
     - ssss
     - ssss
     - ssss
   * - d5 eb_ladder
     - typ_25
     - saas
     - saas
     - saas
     - saas
     - saas
     - ssss
     - ssss
     - ssss
   * -
     - typ_125
     - saas
     - ssas
     - ssss
     - ssss
     - ssss
     - ssss
     - ssss
     - ssss

leaky_125 gives the same letters as typ_125, except for bc_ladder4 at
1 kOhm (ssss). The thesis's regions hold for bc_ladder at one point of 26
at each corner (178 MOhm at typ_25, 56 kOhm at typ_125 and leaky_125), for
eb_ladder at one to four points between 1.78 kOhm and 31.6 MOhm, and for
bc_ladder4 at none. Below those points stage 2 is active, because the
ladder drops less than a stage's voltage (equation 34 leaves that voltage
out), and above them stage 3 saturates too. Stage 1's V_BE, R I_b, is
1.07 uV at 1 kOhm and 25 C and 102 mV at 100 MOhm. It passes the stage's
V_BC at 1 GOhm at typ_25 and from 562 kOhm at 125 C (291 mV against
290 mV at 1 MOhm), where equation 24 fails. Every result that rests on the thesis's regions, which is the
closed form of equations 32 to 44, is therefore a comparison only.

Headroom and pulse
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Mapping
     - Headroom at 25 C (1k; 1M; 1G)
     - Headroom at 125 C (1k; 1M; 1G)
     - vpeak_v, vdd positive
     - pulse_margin_v, vdd positive
     - pulse_margin_v, vss positive (1k; 1M)
   * - e1 bc_ladder
     - 0.405; 0.408; 1.40 (stage 3 E-B, then stage 1 C-E)
     - 0.596; 1.40; 1.40
     - 7.74
     - -0.74 (reverse diode B-C)
     - -0.08; -0.81 (stage 1 C-E)
   * - e2 bc_ladder4
     - 0.067; 0.095; 1.40 (stage 4 E-B)
     - 1.40 from 10 kOhm
     - 8.11
     - -1.11
     - -0.08; -0.81
   * - d5 eb_ladder
     - 0.570; 0.600; 1.35 (stage 3 C-E)
     - 0.768; 1.36; 1.40
     - 6.70
     - 0.30
     - -0.32; -0.39 (stage 1 E-B)

Headroom is judged at leaky_125's models and 1.32 V, the pulse at slow_25
with ideal wires, and vpeak_v with vss positive is 2.72 V for every
mapping. bc_ladder keeps stage 3's emitter-base junction 0.41 V inside
BVEBO at any R, because the ladder holds stage 3's emitters near vdd and
its base two stages down. The ladder's emitters carry no pulse current, so
bc_ladder peaks 0.37 V below the floating string only, through stage 4's
emitters on vss. With vss positive and an ideal R stage 1's
collector-emitter voltage rises with R, from 1.48 V at 1 kOhm to 2.21 V at
1 MOhm against BVCEO 1.4 V. The drawn resistor turns that round (below).

Window and choice for qg_llcds2_4
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The study judges the locked qg_llcds2_4 rows with ideal wires and 1.32 V at
every leakage corner.

.. list-table::
   :header-rows: 1

   * - Row
     - e1 bc_ladder
     - e2 bc_ladder4
   * - leak_cold (2 nA at typ_25)
     - met at every R (1.32 nA)
     - met from 316 MOhm
   * - leak_hot (1500 nA at 125 C)
     - met from 178 kOhm
     - met from 316 kOhm
   * - leak_hot_target (500 nA, stretch)
     - met at 1 MOhm (319 nA), missed at 562 kOhm (507 nA)
     - met at 1 MOhm (387 nA)
   * - sub (1500 nA)
     - met
     - met
   * - headroom (0.2 V at 25 and 125 C)
     - met at every R (0.405 V)
     - met from 5.62 MOhm
   * - vpeak (6.5 V at slow_25)
     - missed at every R (7.74 V)
     - missed (8.11 V)
   * - vclamp (4.0 V at 100 mA)
     - missed at every R (4.09 V at typ_25, 4.11 V at slow_25)
     - missed (4.12 V)
   * - pulse_margin_v (the search's 0.2 V)
     - missed (-0.74 V)
     - missed (-1.11 V)

No candidate meets every row, because neither meets vpeak or vclamp. With
vdd positive the ladder's emitters carry no current, so the string clamps as
the floating one does except in stage 4, 0.5 V above qg_string4's circuit
(3.59 V at slow_25). It meets vclamp at 125 C (3.85 V) and misses it at
25 C. bc_ladder meets every other locked row from 178 kOhm, and qg_llcds2_4
takes it.

The study's R is ideal and its rails are 1.32 V. The cell's R is drawn in
rhigh, which falls with temperature (tc1 -2300 ppm/K) and whose sheet is
1020 ohm/sq at the bcs corner that leaky_125 takes, against 1360 at typ, so
``make study`` also runs bc_ladder with three rhigh of 0.5 um drawn to each R
at typ_25 (the length from two lengths' resistances, tests/study.test,
study-2.5), at the locked corners' own rails. The figures are those of the
run at commit b385f28.

.. list-table::
   :header-rows: 1

   * - R drawn at typ_25
     - 250k
     - 300k
     - 500k
     - 1M
     - 1.5M
     - 3M
     - 4.28M
   * - length (um)
     - 76.8
     - 92.1
     - 154
     - 307
     - 461
     - 922
     - 1,316
   * - leak_na, typ_25, 1.2 V
     - 0.558
     - 0.558
     - 0.558
     - 0.558
     - 0.557
     - 0.557
     - 0.557
   * - leak_na, typ_125, 1.2 V
     - 647
     - 618
     - 489
     - 305
     - 226
     - 138
     - 109
   * - leak_na, leaky_125, 1.32 V
     - 1,450
     - 1,270
     - 852
     - 485
     - 350
     - 207
     - 162
   * - sub_na, the worst corner
     - 171
     - 147
     - 95.2
     - 55.2
     - 42.7
     - 31.7
     - 29.1
   * - headroom at 25 C and 125 C (V)
     - 0.405, 5.68
     - 0.406, 5.68
     - 0.406, 5.68
     - 0.407, 1.40
     - 0.409, 1.40
     - 0.412, 1.40
     - 0.416, 1.40
   * - pulse_margin_v, vss positive
     - -0.709
     - -0.709
     - -0.695
     - -0.628
     - -0.552
     - -0.339
     - -0.188

Across the range vpeak stays at 7.74 V, pulse_margin_v with vdd positive at
-0.742 V (the reverse diodes' base-collector junctions) and vclamp at 4.11 V.
The drawn resistor needs about 1.4 times the ideal R for the same hot
leakage. Note that with vss positive the drawn string's margin improves with
R, where the ideal one's worsens (-0.81 V at 1 MOhm). The rhigh model's body
terminal sits on vss, and the longer resistor keeps stage 1's emitters
nearer vss through the pulse: e1 falls to -2.04 V at 4.28 MOhm against
-2.62 V at 250 kOhm and -2.70 V with an ideal 1 MOhm, and stage 1's
collector-emitter voltage peaks at 1.59 V against 2.11 V and 2.21 V.

.. list-table::
   :header-rows: 1

   * - Choice
     - Value
   * - circuit
     - bc_ladder: three equal resistors down the emitters of stages 1 to 3,
       stage 4's emitters on vss
   * - devices a stage
     - 15 npn13G2, Nx = 10, as the floorplan of design review C1 holds
   * - resistor
     - rhigh. In the area that the device outlines leave (3,358 um2), rppd
       (250 ohm/sq) draws at most 2.47 MOhm and rhigh (1300 ohm/sq)
       12.8 MOhm, so 823 kOhm or 4.28 MOhm for each of three resistors
   * - R a resistor, drawn at typ_25
     - 300 kOhm to 4.28 MOhm, aimed at 3 MOhm. The lower end meets leak_hot
       at leaky_125 with 15% to spare (1,270 nA), 1 MOhm is the least that
       meets the 500 nA target (485 nA), and the upper end is the frame's
       bound before any strap. Within the range a longer resistor lowers
       the hot leakage and the reverse pulse's miss, so the cell takes the
       longest that its floorplan holds, 3 MOhm (207 nA, -0.34 V) if the
       922 um of rhigh a resistor fits, and never less than 1 MOhm
   * - reverse diode
     - qg_string4's, four npn13G2V of Nx = 8 with a 5 um emitter
   * - expected to meet
     - leak_cold (0.558 nA at 1.2 V), leak_hot and leak_hot_target
       (207 nA at 3 MOhm), sub, headroom (0.412 V at 25 C)
   * - expected to miss
     - vpeak (7.74 V at slow_25 with ideal wires), vclamp (4.11 V at
       slow_25 and 4.09 V at typ_25) and pulse_margin_v (-0.74 V at the
       reverse diodes with vdd positive, -0.34 V at stage 1's collector
       and emitter with vss positive at 3 MOhm)

The cell's search will find no candidate that passes every row, because
vpeak, vclamp and pulse_margin_v are missed at every R. R is then set as
above, by the hot leakage with the drawn resistor, the reverse pulse's
margin and the frame, and the misses stay listed in signoff/pending with
these figures until the wiring and the reverse diode are worked out in the
cell's own issue.

LLCDS2 fit
----------

The fit of the LLCDS section predicts the ladders too, from the same 21
single-device sweeps and before any ladder sweep is read. fit/llcds_fit.py
solves bc_ladder's and bc_ladder4's node equations (equations 21, 23, 27 to
31 and 40 as Kirchhoff's laws at n1 to n3 and at each emitter node) from
1 kOhm to 10 TOhm and with R open, and judges each curve with the rules of
the LLCDS fit. ``tclsh src/optimum.tcl`` then sweeps bc_stage, bc_ladder and
bc_ladder4 at the three corners and compares. The figures are those of the
run at commit e3efa71.

.. list-table::
   :header-rows: 1

   * - Mapping, corner
     - Sweep: open, onset
     - Fit: open, onset, band
     - Verdict
   * - bc_ladder, typ_25
     - 0.535 nA, 395 MOhm
     - 0.535 nA, 403 MOhm, 1 kOhm to 1.85 GOhm
     - agree
   * - bc_ladder, typ_125
     - 61.3 nA, 4.19 MOhm
     - 61.3 nA, 4.11 MOhm, 1.41 to 15.3 MOhm
     - agree
   * - bc_ladder, leaky_125
     - 60.8 nA, 4.24 MOhm
     - 60.8 nA, 4.15 MOhm, 1.43 to 15.4 MOhm
     - agree
   * - bc_ladder4, typ_25
     - 0.535 nA, 589 MOhm
     - 0.535 nA, 587 MOhm, 179 MOhm to 2.44 GOhm
     - agree
   * - bc_ladder4, typ_125
     - 61.4 nA, 5.36 MOhm
     - 61.4 nA, 5.33 MOhm, 1.77 to 21.4 MOhm
     - agree
   * - bc_ladder4, leaky_125
     - 60.8 nA, 5.41 MOhm
     - 60.8 nA, 5.39 MOhm, 1.79 to 21.6 MOhm
     - agree

Neither the sweep nor the fit finds an inner minimum on a ladder at any
corner. The fit's leakage lies within 1.2% of the sweep's at every decade
and with R open (its largest errors are at 1 to 10 kOhm and 125 C, where
the fit leaves out the series resistances), and its node voltages within
0.4 mV at 1 kOhm, 1 MOhm, 1 GOhm and open, except bc_ladder4's stage 4
node at 1 kOhm and typ_125 (5.6 mV, with 183 uA in the ladder). Note that
bc_ladder's band at typ_25 reaches down to the sweep's lower end, because
its leakage at 1 kOhm (1.32 nA) is already within a factor 4 of the floor,
so that verdict rests on the onsets, 2% apart.

The fit puts every stage in the bench's region at every decade of R and
open. It finds the thesis's regions in a narrow band only: 178 to 237 MOhm
at typ_25, 48.7 to 75 kOhm at typ_125 and 36.5 to 56.2 kOhm at leaky_125
for bc_ladder, and nowhere for bc_ladder4. Equation 44 as the thesis
evaluates it, with V_BC1 = R I_b, V_BC2 = R (I_b + I_2) and the fitted
inverse beta for stage 3's, gives 0.71 to 0.85 of the solved total while
stages 2 and 3 are active, and turns negative by up to seven decades once
they saturate, because equation 34 drives V_BC2 with the ladder's whole
drop. It is a comparison only.

The plan asks that the sweep's optimum lie in the fit's band. Without an
inner minimum on either side that cannot be met, and the agreement of the
floor onsets is reported as a comparison. The physics is that of LLCDS: the
ladder only adds a path from vdd into the emitters of stages 1 to 3, which
their inverse transistors draw from, and opening it removes that path.

Checks of the LLCDS2 figures
----------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Checked against
     - Test
   * - total leakage of a ladder
     - equation 21 (stage 1's anode current, rbias1's current and the
       reverse diodes' leakage, each from a 0 V source in a copy of the
       netlist) within 0.1%, for the three ladders at 1 MOhm and typ_125
       and for bc_ladder at 100 MOhm and typ_25
     - tests/ladder.test, ladder-1.1 and 1.2
   * - the ladder's node voltages
     - equations 23, 30 and 34: the drops R I_b, R (I_b - I_C1) and on,
       from the bench's own pin currents, within 1%; a ladder with rbias2
       fed from vdd, and a hand R of twice or half the drawn one, fail
     - ladder-1.1 to 2.2
   * - the regions
     - the fit's regions from its own solution, at every decade of R
     - fit-5.2 and the prediction's equation_44 block
   * - the ladder solver of the fit
     - a second solution written apart from the fit (tests/cases/fit/ladder.py),
       one device a stage at 10 MOhm, within 1%, and a moved rbias2 that it
       catches
     - tests/fit.test, fit-2.2 to 2.6
   * - LLCDS2 against LLCDS
     - made-up curves: a ladder below, above and within 1% of the other,
       the least and greatest ratio in both orders, and sweeps over
       different values of R
     - tests/study.test
   * - rhigh at the leakage corners
     - the kit's rhigh model, 100 by 0.5 um, at typ_25, typ_125 and
       leaky_125
     - ladder-6.1
