=========================
inshape LDO design review
=========================

The inshape regulator is a capacitor-less LDO that turns VIN (2.1 V to 3.6 V)
into 1.8 V for 100 pF to 500 pF of on-chip load and 50 uA to 20 mA of load
current. A PMOS pass device is driven directly by a single-stage error
amplifier (EA). The loop is compensated by Miller multiplication through a
current amplifier (CA), which injects K times the current of Cc into the
pass-device gate, together with a plain Miller capacitor Cm. This is the
low-load, no-buffer (LLNB) case of "Robust Miller Compensation With Current
Amplifiers Applied to LDO Voltage Regulators" (IEEE TCAS-I, vol. 59, no. 9,
2012), Section V.

The plan, "inshape architecture", went through one design review before any
design work began. Three independent passes each pursued one kind of failure
(ordinary operation, limits and mode changes, and the budgets) and reported
only faults that they could show with single-device runs of the kit models and
small-signal models of the loop. The plan was then fixed for every finding, and
no requirement was eased. All cases and figures in this document are those of
"Design review of the plan". None of them was simulated again for this
document.


1. Findings
===========

The findings are listed below with the failing case, the fix that
"inshape architecture" now carries, and the test or run that will cover each
one. The table follows "Design review of the plan", Section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 8 36 30 21 6

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
     - Status
   * - R1
     - high
     - An NMOS common-gate CA input with one mirror into the gate injects
       with inverted sense. The gate sees -16 pF (-K Cc) against 1.6 pF
       (Cm + Cgd), and the closed loop has right-half-plane poles at every
       load (+1.8e6 +/- 0.9e6j rad/s at 50 uA and 500 pF).
     - Even number of inversions in the CA (common-gate input, PMOS 1:1 fold,
       NMOS 1:K sink). The CA current into the gate must lead VOUT by
       +90 degrees.
     - Schematic .ac check of the CA current phase at 10 kHz:
       ``tests/test_ldo.py::test_core_operating_point_and_ca_sense`` (the
       lead must be +90 degrees within 20) and
       ``tests/test_ldo.py::test_inverted_ca_sense_fails_the_lead_check``
       (``tests/faults/ca_sense_inverted.patch`` on a copy)
     - closed (+88.8 degrees at tt, 3.3 V, design point of commit fdd678d)
   * - R2
     - high
     - The whole loop sits inside the extracted cell, and sign-off drops the
       deck's copy of the cell, so the loop cannot be broken.
       ``pm_min_deg``, the margin agreement and the mirror fault get no
       figure.
     - Sense pin VFB feeds the divider. Benches join VFB to VOUT directly,
       through the Tian probe, or through the broken-loop L and C.
     - ``loopgain`` bench run on the extracted cell. On the schematic the
       bench opens the loop at VFB only
       (``tests/test_loopgain_deck.py::test_tian_and_broken_loop_agree``,
       ``tests/test_loopgain_deck.py::test_tian_on_a_hand_loop``), and the
       margin_agreement row holds the two set-ups within 10 degrees
     - met on the schematic; open for the extracted cell, which is not laid
       out
   * - R3
     - high
     - With the CA mirror poles near 1.5 MHz (W = 2, L = 8 units at
       0.25 uA) the closed loop is unstable at 50 uA with 100 pF and 500 pF
       and at 200 uA with 500 pF. The Tian, broken-loop and ideal-CA margins
       still read 107 to 110 degrees at one crossover.
     - The sizing model carries both mirror poles and reports the
       closed-loop poles at every load. ``loopgain`` adds a step-equivalent
       margin, and ``pm_min_deg`` takes the lowest.
     - Sizing-model test with a planted unstable case
       (``tests/test_loopmodel.py::test_slow_mirrors_hide_behind_a_good_outer_margin``),
       the closed-loop damping row of the sizing code
       (``tests/test_sizing.py::test_damping_row_of_the_committed_point_flips_at_its_limit``),
       and the step-equivalent margin of ``loopgain``, which takes the least
       damped pair (``tests/test_damping.py::test_least_damped_pair_is_taken``)
     - met on the schematic; open for the extracted netlist
   * - R4
     - high
     - Internal-loop damping is lowest at 130 uA (100 pF) or 0.65 mA
       (500 pF), not at 50 uA. The minimum is
       1 / sqrt(1 + K Cc / (Cm + Cgd)), which is 0.30 (Q = 1.65) at the
       first cut. Operating-point cgg leaves out 0.63 pF of Cgd and overlap.
     - Internal-loop Q of at most 0.9 at every load is a constraint.
       Cm + Cgd is set close to K Cc, and capacitances come from .ac runs.
     - Sizing-model sweep over every load and corner (the internal-loop Q row
       of ``python -m inshape.sizing``, and
       ``tests/test_loopmodel.py::test_least_damping_over_load_matches_the_closed_form``),
       with capacitances from .ac runs (``tests/cases/oppoints_pass.csv``)
     - closed
   * - R5
     - high
     - CA noise reaches VOUT as K times its input-side noise over gm1.
       A 1:8 mirror at 0.25 uA (2.85 pA/rtHz) gives 214 nV/rtHz, and the
       first-cut CA gave 1.1 uV/rtHz against the binding 250 nV/rtHz. A hand
       value from the plan's earlier budget would be 1.84 times off.
     - CA term in the noise budget, the sizing code and the noise hand check.
       Larger gm1, smaller K Ib, or adaptive bias.
     - Noise row at the seven corners, and the noise hand check with the CA
       term included. The sizing code's CA term is checked by
       ``tests/test_sizing.py::test_ca_noise_by_hand``. The hand check at
       tt and 3.6 V gives 163.7 nV/rtHz against 163.0 from .noise, with the
       CA term the largest at 109.5 nV/rtHz. It found the PB reference (the
       bias generator's unit and diode on PB, which the cancelling source
       multiplies by K) missing from the sizing code's term, a third of the
       CA noise power. With it the sizing term reads 103.5 nV/rtHz there,
       and the same point is found.
     - ``tests/test_noise_hand.py::test_density_against_the_hand_value``,
       ``tests/test_noise_hand.py::test_hand_value_without_the_ca_term`` (the
       comparison moves from 0.996 to 1.339 without the CA term, so it still
       holds within 1.5 and does not alone catch a missing CA term),
       noise_density met on the schematic at every corner and VIN (211.5
       nV/rtHz at the worst); open for the extracted netlist
   * - R6
     - high
     - CA chain mismatch enters as K sigma(delta I) / gm1. The first cut gave
       630 nA, or 54 mV at VOUT, and Ib = 0.25 uA still gives 11 mV to
       18 mV against the binding 10 mV.
     - Whole-chain term in the sigma budget and in the sizing code.
     - ``output_sigma`` row with 40 mismatch samples. The sizing code's
       whole-chain term is checked by
       ``tests/test_sizing.py::test_ca_offset_by_hand``.
     - met on the schematic (4.83 mV over 40 samples at tt); open for the
       extracted netlist
   * - R7
     - high
     - At gm1 = 17.4 uS and K = 8 no CA point meets noise, sigma, load
       regulation and internal-loop Q together (Ib from 0.05 uA to 1 uA,
       unit areas from 4 um2 to 64 um2).
     - The sizing code sets the design point under every constraint at once.
       gm1 is raised to 60 uS to 100 uS, with adaptive CA bias as the first
       alternative. The 4 pF stretch row is expected unmet and is listed.
     - Design-point table of the sizing code (``inshape/sizing/design_point.toml``,
       held by ``python -m inshape.sizing --check`` in ``make`` and by
       ``tests/test_sizing.py::test_committed_point_holds_every_constraint``),
       and every binding row after extraction
     - open (every binding row waits for extraction)
   * - R8
     - high
     - At ss_hot and VIN = 2.1 V the gate moves 0.671 V from 50 uA to
       20 mA. The CA output devices on the gate node cut its gain to 17 to
       51, which gives 20 mV to 59 mV of load regulation against the binding
       15 mV.
     - Gate-node DC gain of at least 100 at ss_hot and ff_hot with
       VIN = 2.1 V is a constraint. The CA output is cascoded or balanced.
       The EA is a balanced OTA (Section 7).
     - ``load_regulation`` row at VIN = 2.1 V and every corner, held on the
       schematic by the dc bench; the sizing constraint by
       ``tests/test_sizing.py::test_committed_point_holds_every_constraint``
     - met on the schematic (4.27 mV at most, ss_hot, 2.1 V); open for the
       extracted netlist
   * - R9
     - high
     - ``gate_to_input`` and ``powerdown_inverted`` leave VOUT near 0 V or
       -0.8 V at VIN = 3.3 V. The 2 % crossing never occurs, so the dropout
       run is void and does not count as a catch.
     - The dropout bench checks VOUT at 3.3 V first. Outside 1.8 V +/- 5 %
       it prints ``vdo_mv`` as 3300 - VOUT (mV).
     - Own test in which both patched copies print ``vdo_mv`` above 300
     - open
   * - R10
     - high
     - With ``mirror_ratio_quarter`` the first cut still has 57 to 62 degrees
       of margin at K = 2, so the fault is not caught. A fixed cancelling
       source of 8 Ib against 2 Ib saturates the EA and voids the run.
     - The cancelling current scales with the same ratio, so the cut changes
       only the AC gain. The sizing code prints the margin at K/4. A fault
       that still passes is listed as a miss.
     - ``mirror_ratio_quarter`` fault entry in signoff/ldo.toml, which must
       fail phase_margin on the schematic, the patch's own test
       (``tests/test_faults.py::test_mirror_ratio_quarter_cuts_the_ratio_and_keeps_the_balance``)
       and the K/4 margin printed by the sizing code
       (``tests/test_sizing.py::test_quarter_ratio_loses_margin``)
     - in CI on the schematic; see Section 8
   * - R11
     - medium
     - ``feedback_tap_open`` cut at the divider middle leaves an NMOS gate
       floating. ngspice then reports a singular matrix, or the gate parks at
       a value set by coupling that can read 0 mV of regulation.
     - The cut is placed between VFB and the divider top. The divider holds
       the EA input at VSS, and the drop at 20 mA is 35 mV to 123 mV.
     - ``feedback_tap_open`` fault entry, confirmed once on a copy
     - open
   * - R12
     - medium
     - At ss_cold the EA input pair conducts only above about 1.0 V of
       reference, so early soft-start steps leave the gate undriven once PD
       is released. If VIN rises before DVDD, the level shifters can read PD
       low and enable the block.
     - Gate pull-up held through BIAS, and the steps placed from 1.0 V to
       1.2 V. A VIN-side default forces PD asserted and SS at 0000 until
       DVDD is valid.
     - Startup bench at every corner, with VIN first and with DVDD first
     - open
   * - R13
     - medium
     - About 124 sign-off runs and 56 fault runs, each with 5 CPU-seconds of
       model loading, take about 83 minutes on two cores against the limit
       of 60.
     - Budget kept in CPU-minutes, and each bench timed on the schematic as
       soon as it exists. Benches are shortened, never by dropping corners
       or rows.
     - Wall time of CI on two cores, recorded in the readme
     - open
   * - R14
     - medium
     - No planned primitive draws two separate n-wells, so the
       ``nwell_spacing`` patch to the spacing value moves no shape and DRC
       stays clean.
     - The patch cuts the spacing between two n-wells that the layout really
       draws, and a test confirms that the GDS changes.
     - ``nwell_spacing`` fault entry with a GDS-difference test
     - open
   * - S1
     - high
     - Overshoot past the final value passes a ringing internal loop. With
       Cm + Cgd at 10 % of the Miller total (internal Q = 1.6, outer
       crossover at w0/20) the first dip is 2.57 units and the opposite peak
       0.12 (4.5 %), which reads as about 65 degrees, while the closed-loop
       pair has a damping ratio of 0.28 (about 31 degrees).
     - The step response is fitted as a slow exponential plus a decaying
       sinusoid, and the sinusoid's damping ratio is converted to a margin.
       The conversion is tested on a known three-pole response with Q = 1.6.
     - Step figure of ``loopgain``, and
       ``tests/test_damping.py::test_three_pole_response_with_q_of_1_6_fails_45_degrees``
       (damping ratio within 0.03 of 0.28, under 45 degrees) with
       ``tests/test_damping.py::test_sound_two_pole_response_converts_to_its_margin``
     - closed
   * - S2
     - high
     - A bias resting at zero lets the gate drift low, so VOUT sits above
       3.0 V at VIN = 3.3 V. The dropout fallback prints 3300 - VOUT under
       300 mV, which passes dropout with over 3 V on a 1.8 V load.
     - The dropout run also prints VOUT at VIN = 3.3 V, held to
       1.8 V +/- 5 % by the project row ``regulated_output``.
     - ``regulated_output`` row at every corner (met on the schematic,
       1802.2 mV to 1804.4 mV), and
       ``tests/test_dropout.py::test_vout_outside_the_window_gives_3300_less_vout``
       and ``tests/test_dropout.py::test_enable_held_low_prints_failing_figures``
     - closed on the schematic
   * - S3
     - high
     - No row reads the startup bench. At ss_cold and VIN = 2.1 V a start-up
       circuit without headroom leaves the bias at zero, yet dropout (which
       starts at 3.3 V) and the operating-point rows all pass. The level
       shifters are never run at DVDD = 1.62 V with VIN = 3.6 V.
     - Startup runs in CI at every corner, at VIN = 2.1 V and 3.6 V, at
       DVDD = 1.62 V and 1.98 V and in both supply orders, held by the
       project row ``startup``.
     - ``startup`` row
     - open
   * - S4
     - high
     - The gate hold has no pin. A pull-up driven from PD releases on entry
       to BIAS with the EA reference at VSS, and the residual CA current
       pulls some gates low (VOUT near 1.5 V before the soft start).
     - The hold is decoded in the VIN domain as PD OR NOT SS[0], and SS[0]
       rises on the clock edge that enters RAMP.
     - ``startup`` row and the sequencer testbench
       (``tests/test_sequencer.py::test_testbench_passes_on_the_sequencer``,
       which checks that SS[0] rises on the edge that enters RAMP, and
       ``tests/test_sequencer.py::test_testbench_fails_on_mutation`` with
       SS[0] one cycle late)
     - open (the startup bench is not built yet)
   * - H1
     - medium
     - With DVDD first and EN asserted, the sequencer is already in ON when
       VIN arrives, so the shifters pass PD = 0 and SS = 1111 and the soft
       start is skipped.
     - Settled by H3.
     - ``startup`` row, DVDD-first order
     - open
   * - H2
     - low
     - The first soft-start level must sit where the EA input pair
       conducts, or the gate is undriven between the release of the hold
       and the first step.
     - First level at least 1.05 V at ss_cold, with the EA tail current there
       above three times the residual CA current.
     - ``startup`` row at ss_cold
     - open
   * - H3
     - high
     - The first answer to H1, an ARM latch in the VIN domain cleared when
       SS[0] is seen low, never clears while EN stays asserted, because the
       sequencer stays in ON with SS[0] high. A DVDD-first start with EN
       held high then leaves VOUT off for good.
     - A VIN detector shifted down as VINOK. The sequencer leaves OFF only
       while EN and VINOK are asserted and returns to OFF when either falls.
       There is no ARM latch.
     - ``startup`` row, DVDD-first order with EN asserted before VIN, and the
       sequencer testbench
     - open
   * - V1
     - high
     - The VIN detector cannot take its trip point from a bare threshold
       (nfet_g5v0d10v5 Vt is 0.904 V at ss_cold and 0.595 V at ff_hot, a
       ratio of 1.52 against the 1.30 that the 1.5 V to 1.95 V window
       allows), so it needs bias current. If PD cuts its only bias in OFF,
       VINOK never rises, the sequencer never leaves OFF, and every
       sequenced bench reads VOUT = 0 V on the clean design.
     - The detector has its own bias, which PD never cuts, counted in the
       quiescent budget.
     - ``startup`` row from OFF at every corner
     - open
   * - V2
     - medium
     - A dip of VIN in ON to 0.5 V for 1 us with 1 us edges is over before
       a 1 MHz sequencer with a two-stage synchroniser reacts, so the hold
       stays off and the reference stays at 1.2 V while the bias restarts.
       A behavioural run peaked VOUT at 2.57 V with the hold off, against
       1.28 V with it on. A falling threshold with no lower bound gives the
       same with a slow dip.
     - The hold is PD OR NOT SS[0] OR RESTART in the VIN domain. RESTART is
       set while the detector output is low and reset only when PD is seen
       asserted, and VINOK is the detector output AND NOT RESTART. The
       falling threshold is 1.4 V or above.
     - ``supply_dip`` row (fast and slow dip, VOUT peak at most 1890 mV)
     - open
   * - V3
     - medium
     - A fast VIN dip to 1.75 V stays above the 1.58 V falling threshold,
       so nothing holds the gate, and VOUT follows VIN as it returns. No
       bench of the repository runs this case yet.
     - none yet
     - ``supply_dip`` row
     - open


2. Closing a finding
====================

A row changes to closed only when the test or run that it names exists in the
repository and runs in CI, and the "Covered by" cell of a closed row then
gives the file of that test. The repository holds the layout primitives, the
sizing code and the regulator's netlist with its dc and loopgain benches, but
no layout of the regulator and no other bench, so a row whose cover is partly
in the sizing code or on the schematic says which part runs.


3. Checks of the findings
=========================

"Design review of the plan", Section 2, reproduced R1, R3, R4 and R10 with a
separate small-signal model of the loop. The model has four nodes (gate, CA
input, VOUT and one CA mirror node) and uses gm1 = 20 uS, the pass-device
figures of "inshape architecture", Section 1.3, five loads, and 100 pF and
500 pF of load capacitance. The review reports the following results.

.. list-table::
   :header-rows: 1
   :widths: 45 20 35

   * - Case
     - Internal-loop Q
     - Outer margin
   * - CA sense inverted
     - unstable
     - two right-half-plane poles at every load
   * - Correct sense, first cut (K = 8, Cc = 2 pF, Cm = 1 pF)
     - 1.7 to 1.9
     - 89 to 94 degrees
   * - First cut with a slow CA mirror (0.36 pF at 10 uS)
     - up to 20
     - not reported
   * - Cc = 0.5 pF, Cm = 3.5 pF
     - under 0.8
     - 62 degrees lowest (50 uA, 500 pF)
   * - Cc = 0.5 pF, Cm = 3.5 pF, K cut to a quarter
     - not reported
     - 44 degrees
   * - gm1 = 60 uS, Cc = 1.25 pF, Cm = 8.75 pF
     - 0.75
     - 63 degrees

A good outer margin can therefore hide a ringing internal loop. A flat
internal loop lets the design catch ``mirror_ratio_quarter``, though with
little room.


4. What held at the first cut
=============================

"Design review of the plan", Section 3, found three budgets closed at the
first cut. The quiescent current stays at 49 uA at most, even with a
2.9 times bias spread. Headroom at VIN = 2.1 V and ss_cold is met, with the EA
tail at 0.28 V, the PMOS load diode at 0.74 V and the gate reaching 0.61 V.
The divider mismatch is met with about 124 um2 for the upper leg.

The review also corrected two figures of the plan, and "inshape
architecture" now carries the new values. The EA output must reach
VIN - 0.52 V (not VIN - 0.65 V) at ff_hot and 50 uA. The pass-device gate
capacitance is 2.7 pF to 3.7 pF by .ac, not 1.4 pF to 2.4 pF by operating
point.


5. Second review and the gate-hold decode
=========================================

A second reading of the plan against the specification raised S1 to S4
without simulating them. S4 changed the plan, and the new decode was read
once more by a reviewer that had only the requirements and the change. That
reading raised H1 and H2, worked every state and transition by hand and ran
one ngspice deck at tt (an RC step of the reference into one nfet_g5v0d10v5
source follower). It found that the decode holds the gate in OFF and BIAS and
releases it in RAMP and ON, that it cannot glitch off at any edge because
both terms move towards the hold together, that PD still cuts the bias and
discharges VOUT, and that ``powerdown_inverted`` still fails the dropout row.

The plan's first answer to H1 was an ARM latch, and H3 showed that it never
clears while EN stays asserted. The answer to H3 (a VIN detector shifted down
as VINOK) was then given to one more reviewer with the requirements only,
which raised V1 and V2 with single-device runs of the kit models and a
behavioural run of the loop. "Design review of the plan", Section 4, holds
the record of these readings. Every one of these rows lands on a part that is
not built yet (the benches, the sequencer and the level shifters), so each is
open, and each part's row in signoff/pending stays until its test exists.


6. Findings of the sizing code
==============================

The sizing code (``python -m inshape.sizing``) models the regulator with the
pass device and unit devices of the kit at the seven corners, VIN of 2.1 V and
3.6 V, five loads and both load capacitances. Its report is
doc/sizing_report.rst, and the figures below are from that run.

The first search found no EA size in its grid that held the gate-node gain at
100. The best reached 88.9, and the point then chosen 87.8, at ss_hot,
VIN = 2.1 V and 20 mA, because the EA input device had its drain on the gate
node at 0.76 V with the tail at 0.53 V, so 0.23 V across it. The EA was
therefore changed into a balanced OTA, whose input drains sit on PMOS diodes
a VSG below VIN (Section 7).

With the balanced EA the model meets every constraint. The bias current at
each corner is the one that the bias generator's own test gives, relative to
tt. The point first chosen (Cc = 1.66 pF, Cm = 9.92 pF, EA loads of 4 um by
8 um) rang at light load on the schematic, which Section 8 describes with the
model's mending and the new point. The figures below are those of the current
report, doc/sizing_report.rst, written by ``python -m inshape.sizing --write``
on commit 909af0b.

The chosen point has a 6 uA tail, 4 input fingers a side of 10 um by 4 um, 8
load fingers a side of 4 um by 4 um, K = 4, Ib = 250 nA, a CA finger of 2 um
by 4 um, Cc = 1.52 pF and Cm = 19.7 pF, and gm1 is 51.1 uS at tt and 3.6 V.
The lowest gate-node gain is 149.5 (ff_hot, 2.1 V, 50 uA). The model's lowest
phase margin is 55.1 degrees and its least closed-loop damping ratio 0.539,
both at ff_cold, 3.6 V, 50 uA and 500 pF, and the internal-loop Q is at most
0.61. K cut to a quarter gives 46.0 degrees in the model. A plain Miller
capacitor would need 33.6 pF for the same margin, against 21.2 pF of Cc and
Cm. The quiescent current in the model is 22.6 uA at ff_hot and 3.6 V.


7. Review of the balanced EA
============================

The EA change of Section 6 went through a review of its own, run apart from
the change with only the specification's requirements and the change in hand. The EA keeps its
NMOS input pair and tail. Each input drain is loaded by a PMOS diode, one
diode is mirrored 1:1 to a PMOS output that sources into the gate node, and
the other reaches an NMOS output that sinks from it through a PMOS copy and an
NMOS diode. The review built the amplifier from kit devices with an ideal
tail and the CA output devices on the gate node, and worked the cases below
with ngspice runs and hand calculations. The review had 8 input fingers a side
and 4 um by 8 um loads, the sizes before the sizing code was run on the new
model.

The one finding concerns a figure in the description of the change, not the
circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 8 50 36

   * - ID
     - Severity
     - Failing case
     - Fix
   * - E1
     - low
     - The change said that the input drains sit at about 1 V or more at
       VIN = 2.1 V. The PMOS diode's VSG at 3 uA is 1.337 V at ss, -40 C,
       so the drain sits at 0.763 V (0.846 V at ff, -40 C and 0.893 V at tt).
       The input device still keeps 0.469 V at VREF = 1.2 V against a vdsat
       of 0.052 V.
     - The figure is 0.76 V at ss_cold. No change to the circuit.

The cases that held are listed below with the review's figures.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Case
     - Figure
   * - Gate-node DC gain, VIN = 2.1 V
     - 264 to 295 at ss_hot and ff_hot, 50 uA and 20 mA (53 to 247 for the
       former EA). By hand at ss_hot and 20 mA, gm1 of 40.7 uS over 152 nS
       gives 268 against 264 simulated.
   * - Output swing
     - At ss_cold and 2.1 V the gate reaches 0.613 V with 0.93 mV of input
       offset. At ff_hot and 3.6 V it holds 3.085 V (VIN - 0.515 V) with
       5.75 mV.
   * - Headroom at ss_cold, 2.1 V
     - With the reference at 1.05 V the tail sits at 0.144 V and the input
       device has 0.618 V across it. Whether the real tail source conducts
       at that tail voltage was left to the regulator's own benches.
   * - Doublet
     - The EA's transconductance falls 3 dB at 3.5 MHz to 4.8 MHz. At the
       outer crossover (215 kHz to 362 kHz) it lags 5.0 to 6.2 degrees,
       3.0 to 3.7 degrees more than the former EA, which takes the 55 degrees
       aimed at 50 uA and 500 pF to about 51.5 degrees.
   * - Noise at VOUT, 10 kHz
     - 102 nV/rtHz at tt and 129 nV/rtHz at 125 C with the CA outputs,
       against the 250 nV/rtHz row.
   * - Mismatch at VOUT
     - 2.73 mV over 40 samples at tt_mm with the CA outputs (1.93 mV before),
       against the 10 mV row.
   * - Load regulation from the EA
     - -3.35 mV at ss_hot and 2.1 V, at most.

Two points are kept as watch items. The doublet costs 3 to 4 degrees at the
outer crossover, which the five-node model does not carry, so the loop-gain
bench must show the margin. The input offset now depends on VIN through the
drain voltage of the NMOS mirror (2.41 mV at 2.1 V against 5.75 mV at 3.6 V,
ff_hot, 50 uA), which moves VOUT by about 5 mV across VIN. No row of the
specification limits line regulation, and a cascode on the NMOS mirror would
remove it. The review did not run the whole regulator, its start-up, the
real tail and CA devices, or the loop with the 100 pF to 500 pF loads.



8. Findings of the loop-gain bench
==================================

The loopgain bench's first runs at every corner, VIN and load capacitance
brought the findings below ("Design review of the plan", Section 5, L1 and
L2), and the comparison of the sizing model with those runs brought the
causes of L1. L3 and L4 are the plan review's faults of the pair check and
the operating-point tables, and L5 and L6 came from feeding the model with
the bench's own operating point and from sizing the point again. The runs named are ``signoff sim signoff/ldo.toml loopgain
--schematic`` at every point of the phase_margin row.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 34 21

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - With Cc = 1.66 pF and Cm = 9.92 pF the closed loop had a pair with a
       damping ratio of 0.31 to 0.36 at 50 uA and 500 pF (0.36 at 470 kHz
       at tt, 3.6 V), and pm_min_deg was 34.3 to 53.7 deg, under 45 deg at
       20 of the 28 points (commit 33156dc, steps read with the fit of
       commit c75e6c3). The sizing model read 7.8 to 16 deg above the Tian
       margin. It left out the EA's PMOS diode pole, which lies in both
       halves of the balanced OTA (4.8 MHz at tt in the model), the divider
       tap's pole (6.15 MHz at tt, 3.6 V and 50 uA from an .ac of FBMID over
       VFB in a copy of the deck of commit 33156dc, against 5.6 MHz in the
       model), the resistive load of the benches and the MiM corner
       (+11.5 % at ss, -11 % at ff).
     - The model carries all four, and then lies within 2.7 deg of the Tian
       margin at all 140 points of that run and within 0.06 of the step's
       damping ratio at 50 uA and 200 uA with 500 pF. The sizing code holds
       the least closed-loop damping ratio at 0.538 (0.478 for the 50 deg of
       step margin aimed at, and the 0.06 by which the model read high). The
       new point has Cc = 1.52 pF and Cm = 19.7 pF. At commit ac6ef58
       pm_min_deg is 49.5 deg at the lowest, the light-load pairs have a
       damping ratio of 0.57 or more, and the model agrees with Tian within
       2.1 deg L5 gives the model's later mend and the point of
       commit 08da176.
     - ``tests/test_loopmodel.py::test_outside_factors_by_hand``,
       ``tests/test_sizing.py::test_load_divider_tap_and_mim_corner_by_hand``,
       ``tests/test_sizing.py::test_damping_row_of_the_committed_point_flips_at_its_limit``,
       and the phase_margin and model_agreement rows in CI; met on the
       schematic, open for the extracted netlist
   * - L2
     - high
     - The step fit held one pair. Given a pair of damping 0.41 at 940 kHz
       (size 0.25) beside one of 0.7 at 470 kHz (size 1) it read 73.3 deg
       against 44.0 deg, a record cut short exited with a margin of 0, and 7
       of the 28 runs of commit 33156dc gave no figure, because their steps at
       125 C left 1.00 % to 1.06 % of the excursion unexplained.
     - The fit takes one or two exponentials and one or two pairs, with the
       order read from the record, fits at the record's own samples and
       converts the least damped pair. A record that ends before the deck's
       5.2 us window fails. The 1 % limit stands, and the 140 steps of
       commit ac6ef58 left 0.31 % at most.
     - ``tests/test_damping.py::test_least_damped_pair_is_taken``,
       ``tests/test_damping.py::test_ringing_pair_beside_a_larger_damped_one``,
       ``tests/test_damping.py::test_record_cut_before_the_window_ends_fails``,
       ``tests/test_damping.py::test_regulator_steps_that_failed_fit_within_half_a_percent``;
       closed
   * - L3
     - high
     - The pair check passed its cell name and GDS path unquoted into
       Magic's Tcl, so a name such as ``x; exec touch f; #`` ran a command.
     - The name is refused by the builders' cell-name rule before Magic
       starts, and the path reaches Tcl as one brace-quoted word, so a path
       holding a brace or a backslash is refused.
     - ``tests/test_paircheck.py::test_injected_cell_name_is_refused_before_magic``,
       ``tests/test_paircheck.py::test_injected_cell_name_runs_nothing_from_the_command``,
       ``tests/test_paircheck.py::test_gds_path_that_braces_cannot_hold_is_refused``;
       closed
   * - L4
     - medium
     - An operating-point table with its last number cut passed the
       design-point check.
     - Each table carries its row count and the sha256 of its data lines on
       line 2, written by the generator and checked on every read.
     - ``tests/test_oppoints.py::test_sizing_command_refuses_a_cut_table``,
       ``tests/test_oppoints.py::test_stamp_counts_rows_with_or_without_a_final_newline``;
       closed
   * - L5
     - high
     - At 200 uA and 500 pF the model's least damping ratio read 0.064 to
       0.080 above the step fit at tt (3.6 V and 2.1 V) and ff_cold (3.6 V)
       with the point of commit 8785aaa, and it gave Cc the wrong sense:
       with Cc grown by half at ff_cold, 3.6 V and 500 pF it read 0.538 to
       0.548 where the bench went from 0.573 to 0.495. Fed with the bench's
       own operating point, the model put the CA's -180 deg at 1.32 MHz
       against 1.04 MHz in an .ac of the CA opened at GATE.
     - The common-gate input's gate is held only by its replica on the
       level resistor (about 1.8 MOhm at tt), so above a few hundred kHz it
       follows the CA input through the input's gate-source capacitance, and
       the bias lines NB and PB carry the EA tail's common mode onto it. Both
       are in the model. At the point of commit 08da176 its least damping
       ratio lies from 0.043 below to 0.013 above the step fits at the eight
       points of 50 uA and 200 uA with 500 pF (tt, ss_cold and ff_cold at
       3.6 V, tt at 2.1 V), Cc grown by half reads 0.517 against 0.495 in
       the bench, and pm_min_deg is 57.0 deg at the lowest.
     - ``tests/test_model_nodes.py`` (the hand check, with one listed miss:
       a doubled capacitance of the common-gate gate stays inside every
       limit), ``tests/test_model_points.py``; closed on the schematic
   * - L6
     - medium
     - Sized again with the mended model, the search chose K = 2 and Ib of
       500 nA. The bias generator then drew 5.18 uA at tt_cold and 6.00 uA
       at ff_cold, over its 5 uA, because the sizing code counted it as a
       fixed 2.5 uA.
     - The sizing code counts the generator as 9.9 of its own units and
       holds it to 5 uA at the corner of the largest spread. The point of
       commit 08da176 keeps K = 4 and Ib of 250 nA.
     - ``tests/test_sizing.py::test_generator_row_either_side_of_its_limit``,
       ``tests/test_bias.py::test_sizing_figure_of_the_generator_current``;
       closed

Two points stay open. With K cut from 4 to 1, ``mirror_ratio_quarter`` still
leaves pm_min_deg at 47.5 deg at the lowest (ff_cold, 3.6 V, 500 pF, on a
patched copy of commit b7960c6), because Cm carries most of the Miller
capacitance. The fault is a listed miss with no [[fault]] entry, and the
design was not weakened to catch it. At the well-damped loads (1 mA to
20 mA) the fitted pair moves by up to about 0.1 in damping ratio with the
order that the fit takes, so the step figures there are less firm than at
50 uA and 200 uA.
