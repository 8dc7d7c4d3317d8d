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
     - Schematic .ac check of the CA current phase at 10 kHz
     - open
   * - R2
     - high
     - The whole loop sits inside the extracted cell, and sign-off drops the
       deck's copy of the cell, so the loop cannot be broken.
       ``pm_min_deg``, the margin agreement and the mirror fault get no
       figure.
     - Sense pin VFB feeds the divider. Benches join VFB to VOUT directly,
       through the Tian probe, or through the broken-loop L and C.
     - ``loopgain`` bench run on the extracted cell
     - open
   * - R3
     - high
     - With the CA mirror poles near 1.5 MHz (W = 2, L = 8 units at
       0.25 uA) the closed loop is unstable at 50 uA with 100 pF and 500 pF
       and at 200 uA with 500 pF. The Tian, broken-loop and ideal-CA margins
       still read 107 to 110 degrees at one crossover.
     - The sizing model carries both mirror poles and reports the
       closed-loop poles at every load. ``loopgain`` adds a step-equivalent
       margin, and ``pm_min_deg`` takes the lowest.
     - Sizing-model test with a planted unstable case, and the
       step-equivalent margin of ``loopgain``
     - open
   * - R4
     - high
     - Internal-loop damping is lowest at 130 uA (100 pF) or 0.65 mA
       (500 pF), not at 50 uA. The minimum is
       1 / sqrt(1 + K Cc / (Cm + Cgd)), which is 0.30 (Q = 1.65) at the
       first cut. Operating-point cgg leaves out 0.63 pF of Cgd and overlap.
     - Internal-loop Q of at most 0.9 at every load is a constraint.
       Cm + Cgd is set close to K Cc, and capacitances come from .ac runs.
     - Sizing-model sweep over every load and corner
     - open
   * - R5
     - high
     - CA noise reaches VOUT as K times its input-side noise over gm1.
       A 1:8 mirror at 0.25 uA (2.85 pA/rtHz) gives 214 nV/rtHz, and the
       first-cut CA gave 1.1 uV/rtHz against the binding 250 nV/rtHz. A hand
       value from the plan's earlier budget would be 1.84 times off.
     - CA term in the noise budget, the sizing code and the noise hand check.
       Larger gm1, smaller K Ib, or adaptive bias.
     - Noise row at the seven corners, and the noise hand check with the CA
       term included
     - open
   * - R6
     - high
     - CA chain mismatch enters as K sigma(delta I) / gm1. The first cut gave
       630 nA, or 54 mV at VOUT, and Ib = 0.25 uA still gives 11 mV to
       18 mV against the binding 10 mV.
     - Whole-chain term in the sigma budget and in the sizing code.
     - ``output_sigma`` row with 40 mismatch samples
     - open
   * - R7
     - high
     - At gm1 = 17.4 uS and K = 8 no CA point meets noise, sigma, load
       regulation and internal-loop Q together (Ib from 0.05 uA to 1 uA,
       unit areas from 4 um2 to 64 um2).
     - The sizing code sets the design point under every constraint at once.
       gm1 is raised to 60 uS to 100 uS, with adaptive CA bias as the first
       alternative. The 4 pF stretch row is expected unmet and is listed.
     - Design-point table of the sizing code, and every binding row after
       extraction
     - open
   * - R8
     - high
     - At ss_hot and VIN = 2.1 V the gate moves 0.671 V from 50 uA to
       20 mA. The CA output devices on the gate node cut its gain to 17 to
       51, which gives 20 mV to 59 mV of load regulation against the binding
       15 mV.
     - Gate-node DC gain of at least 100 at ss_hot and ff_hot with
       VIN = 2.1 V is a constraint. The CA output is cascoded or balanced.
     - ``load_regulation`` row at VIN = 2.1 V and every corner
     - open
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
     - ``mirror_ratio_quarter`` fault entry, and the K/4 margin printed by
       the sizing code
     - open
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


2. Closing a finding
====================

Every row is open today. The repository holds only layout primitives (the
rules module, the 5 V device rows, the guard rings, a common-centroid
differential pair, a ratioed mirror and the guard-ring layout script), and no
part of the regulator exists yet. A row changes to closed only when the test
or run that it names exists in the repository and runs in CI. The
"Covered by" cell of a closed row then gives the file of that test.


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


5. Cases from the second review of the plan
===========================================

A second review read the plan and the specification and raised four cases
without simulating them. Each case held for the plan, and each lands on a part
that is not built yet, so no simulation could show it. The rule that settles
each case is written into the description of the part's row in
signoff/pending, and the row stays there until the part and its test exist.

.. list-table::
   :header-rows: 1
   :widths: 5 30 40 18 7

   * - Case
     - Failing case
     - Rule for the part
     - Pending row
     - Status
   * - 1
     - Internal ringing rides on the slow outer-loop tail after a load step,
       so overshoot past the final value understates it. With Cm + Cgd at
       10 % of the Miller capacitance (internal Q = 1.6, outer crossover at
       w0/20) it converts to about 65 degrees while the closed-loop pair has a
       damping ratio of 0.28, about 31 degrees.
     - The step response is fitted as a slow exponential plus a decaying
       sinusoid, and the sinusoid's damping ratio is converted to the margin.
       The conversion is tested on a known three-pole response with Q = 1.6.
     - ``unbuilt:part:benches``
     - open
   * - 2
     - With the bias at zero current the gate drifts low and VOUT sits above
       3.0 V. The dropout fallback then prints under 300 mV and the row
       passes, and no other row runs the sequencer or limits VOUT.
     - The dropout bench also prints VOUT at VIN = 3.3 V from the same run,
       and a project row gates it at 1.8 V +/- 5 % at every corner.
     - ``unbuilt:part:benches``
     - open
   * - 3
     - The startup bench has no limit and no CI run, so a start-up circuit
       without headroom at ss_cold and VIN = 2.1 V passes every row, and the
       level shifters are never switched at DVDD = 1.62 V and VIN = 3.6 V.
     - Startup runs in CI at every corner, at VIN = 2.1 V and 3.6 V, at both
       DVDD limits and in both supply orders. It fails unless VOUT stays off
       before EN and then settles within 1.8 V +/- 5 %.
     - ``unbuilt:part:benches``
     - open
   * - 4
     - The state table needs PD = 0 with the gate hold on in BIAS, but the
       cell has only PD and SS[3:0]. A pull-up driven by PD releases on entry
       to BIAS while the EA input pair is off, and CA mismatch can pull the
       gate low so that VOUT rises towards 1.5 V before soft-start.
     - The gate hold is decoded in the VIN domain as PD OR NOT SS[0], and
       SS[0] goes high on the clock edge that enters RAMP.
     - ``unbuilt:part:sequencer``, ``unbuilt:part:level_shifter``
     - open


6. Review of the gate-hold decode
=================================

Case 4 of Section 5 changes the plan. The gate hold is decoded in the VIN
domain as PD OR NOT SS[0], and SS[0] rises on the clock edge that enters
RAMP, so no pin is added. The change was given, with the requirements only,
to a reviewer that had no part in it. The reviewer worked every state and
transition by hand and ran one ngspice deck at tt (an RC step of the
reference into one nfet_g5v0d10v5 source follower). The findings are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 34 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Status
   * - H1
     - medium
     - DVDD is up and EN is asserted while VIN is at 0 V. The sequencer runs
       through BIAS and RAMP into ON, so when VIN rises the decode gives
       HOLD = 0 with every shunt open. The gate is released with the full
       reference while the bias starts from zero, which is the start-up case
       of R12. The same happens when DVDD recovers from a dip with the
       sequencer in RAMP or ON.
     - A VIN-domain arm latch is set while the VIN-side default is active and
       is cleared only when the shifted SS[0] is seen low after the default
       releases. HOLD = PD OR NOT SS[0] OR ARM, and ARM also closes shunt 0.
       The startup bench asserts EN before VIN in its DVDD-first case.
     - open
   * - H2
     - low
     - With the first soft-start level at 1.00 V the EA tail has about
       0.05 V against the 0.15 V of the operating-point table, and the
       reference settles to 0.98 V in 0.7 us to 1.7 us (2 pF to 5 pF). The
       claim that the EA takes the gate from the first step rests on an
       unstated margin. The gate drifts at most 0.27 V meanwhile, so VOUT
       stays off.
     - The first level is set at 1.05 V or more at ss_cold, and the startup
       bench prints the EA tail current at the first step and requires it
       above three times the CA residual current.
     - open

The reviewer found that the decode holds the gate in OFF and BIAS and
releases it in RAMP and ON, that it cannot glitch off at any edge because
both terms move towards the hold together, that PD still cuts the bias and
discharges VOUT, and that ``powerdown_inverted`` still fails the dropout row.
