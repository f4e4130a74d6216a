.. ===========================================================================
.. design_review.rst  Review findings on the regulator and their status
.. ===========================================================================

=============
Design review
=============

1. First review
===============

The plan of the regulator was reviewed before any design work. Each finding
below changed the plan, and the fix shown is the one the plan now carries. A
finding is covered once its last test or run exists and passes. An open
status names the part of the work that adds that test or run, or the figure
that still misses. The parts
follow in this order: power stage, device tables, loop model, optimiser,
schematic with benches, full layout, own rule measurements, fault, corner
crossings and charge pump.

The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 24 21 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - Without compensation the loop has 11 degrees of phase margin at 50 uA
       and 100 pF (tt), and 34 to 50 degrees at 10 mA and 100 pF. A Miller
       capacitor of up to 5 pF never reaches 45 degrees together with 30 dB
       of PSRR at 100 kHz, because above about 100 kHz it ties the gate of Mo
       to VOUT.
     - major
     - The base circuit and the loop model use current-buffer compensation,
       biased from the sense mirror. Miller compensation survives only as a
       comparison case in Welt.
     - Loop and psrr testbenches over the locked grid. A Welt test repeats the
       Miller and current-buffer comparison at 50 uA and 100 pF.
     - open: psrr_100k. On the schematic the loop testbench meets 45
       degrees at all 100 points of the grid (48.4 degrees worst), but the
       psrr testbench misses 30 dB at 50 uA (25.9 dB worst), because the
       boost carries VIN ripple at rest (ldo.rst, section 5.2). The Welt
       comparison is in tests/test_study.py (welt_method.rst, section 5.1).
   * - 2
     - At 10 mA about 110 kohm of divider source resistance and 0.4 pF of
       pair gate capacitance give a pole at 4 MHz to 9 MHz, inside the
       crossover. At ff, -40 C the margin drops from 68 to 23 degrees.
       Without the pole in its model, Welt would also miss the 20 %
       agreement with ngspice.
     - major
     - A MIM capacitor across the upper divider resistor adds a zero that
       cancels the pole. The loop model includes both.
     - Loop testbench at 10 mA and every load capacitance. ``welt compare``
       at 10 mA.
     - covered. The loop testbench on the schematic has 76 to 116 degrees at
       10 mA at every load capacitance and corner, and ``welt compare
       --schematic`` holds Welt within 20 % there (welt_agreement.rst,
       section 2). The extracted comparison follows the layout.
   * - 3
     - A load ramp from 0.1 mA to 10 mA in 100 ns needs about 1 pC of gate
       charge on Mo, or 16 uA to 40 uA in the first 9 ns, while the tail
       supplies about 5 uA. The undershoot is 0.25 V to 1 V in a behavioural
       model and 2.7 V at 0 pF by charge balance. The plan left the boost
       optional and gave Welt no undershoot estimate.
     - major
     - The base circuit gains a boost that sinks about 0.5 mA from the gate
       of Mo within about 1.5 ns, and the loop model includes it. The
       optimiser is constrained by an estimate of the large-signal
       undershoot at 0 pF and 100 pF.
     - Step testbench at 0 pF and 100 pF. Welt's estimate compared with the
       step testbench at one point.
     - open: undershoot. The step testbench on the schematic misses 80 mV
       at every corner and load capacitance, with 260 mV to 467 mV
       (ldo.rst, section 5.5). Welt's estimate, which now delays the tail
       by the sense mirror, reads 6 % to 31 % low against it, and
       tests/test_ldo.py holds it to the testbench at tt_nom with 100 pF
       within 30 % (welt_method.rst, section 3.5). The boost rests near
       1 nA and costs PSRR at rest before it helps (welt_method.rst,
       section 5.4).
   * - 4
     - For the HV PMOS at L 0.5 um, gm/ID stays near 25.5 /V from 1e-4 to
       1e-2 uA/um, where Mo sits from zero to about 20 uA of load. Inverting
       a table indexed on gm/ID finds two points for one value, so gm, gds
       and the capacitances can be off by up to ten times with no error.
     - major
     - The tables are indexed on VGS, VDS, VSB and L and give gm/ID as an
       output. A design point is located along VGS from its current. A point
       outside the tables raises an error, and inside the optimiser it marks
       the candidate infeasible.
     - Table test at the peak, where two currents of equal gm/ID give two
       distinct points. Tests that a direct lookup out of range raises and
       that such a candidate is scored infeasible.
     - open: optimiser. The test at the peak, the raising lookup and the
       array lookup that marks such points are in tests/test_tables.py; the
       infeasible score needs the optimiser.
   * - 5
     - At 1.5 V and 10 mA with Mo at 1.8 mm, the gate of Mo sits at 0.354 V
       (ss, -40 C) and 0.408 V (ss, 125 C). A 10/1 pair then has no VREF that
       serves both corners, and a 200/1 pair has only 0.903 V to 0.925 V. The
       plan treated only the cold corner as a dropout case.
     - major
     - A single VREF must serve both ss corners, and Welt sizes Mo and the
       pair together with it.
     - Welt headroom test at both ss corners. Accuracy and dcload
       testbenches at both ss corners.
     - covered. With one VREF of 0.98 V the accuracy testbench keeps every
       one of 40 mismatch samples in the window at both ss corners at 1.5 V
       and 10 mA, and the dcload testbench gives 4.95 mV at ss_cold_min. Its
       16.1 mV at ss_hot_min is the no-load miss of the load regulation row,
       a different cause (ldo.rst, section 5.2).
   * - 6
     - Halving N in the sizing file shrinks MS, the mirror load and the tail
       by the same factor. The regulator stays balanced with twice the bias,
       a valid design that no row rejects. Patching MS alone shifts VOUT by
       only about 1.6 mV, and ``welt size`` undoes any patch of a generated
       file.
     - major
     - The fault patch halves the number of sense-mirror devices in the
       schematic and in the layout generator alike, so LVS still matches,
       and ``make views`` builds it without the optimiser. The [[fault]]
       entry names the row that Welt predicts will fail. If no row fails,
       the miss goes on signoff/pending and no limit is changed.
     - The [[fault]] entry of ``signoff run``.
     - open: fault
   * - 7
     - Checked against the HV model cards (3.0 V for VGS and VDS, 1.6 V from
       drain or source to bulk), Mo fails by construction, since its drain
       sits up to 2.4 V from its well. At 3.6 V the boost can pull the gate
       low enough to put 3.3 V to 3.6 V on VGS of Mo, and the plan set no
       limit.
     - major
     - Limits taken from the process specification (\|VGS\| and \|VGD\| at
       most 3.3 V at all times, \|VDS\| at most 3.6 V). The gate drive of Mo
       is clamped at VIN - 3.3 V. The datasheet gives the reason the model
       cards are not used.
     - The soa testbench at 3.6 V, in DC and over the step and start-up
       transients, held by the project rows ``soa_gate`` and ``soa_drain``
       of ``signoff run``, which ``make test`` calls (section 2, case 3).
     - open: soa_gate and soa_drain. The soa testbench runs at both 3.6 V
       corners with 0 pF and 100 pF and misses both limits, with 3.62 V
       across the gate of MP2 and 3.95 V across MY0 of the boost when the
       load falls at ff_hot_max with 0 pF, and 3.55 V from gate to drain of
       MA2 while VREF is still low (ldo.rst, section 5.7).
   * - 8
     - A signoff run of the locked specification takes 380 to 420 testbench
       runs, where about 300 were assumed. Its 30 transients cost 20 to 300
       CPU-seconds each, before extraction. At 0.3 ms to 3 ms per point, a
       loop model that is not vectorised needs hours for the five million
       points of an optimisation.
     - major
     - Every deck fixes its stop time and largest step, and each testbench
       records its CPU time. The first issue times one whole
       ``signoff run``. The loop model is vectorised over the grid and its
       run time is recorded.
     - Timing of the first whole ``signoff run``, followed by the testbench
       and optimiser times each later issue records.
     - open: optimiser. The whole ``signoff run`` of the schematic with
       every testbench, the transient ones included, takes 8 min 59 s on two
       cores, and each testbench's CPU time per run is recorded (ldo.rst,
       section 5). The first whole ``signoff run`` is timed in ldo_pass.rst,
       section 5. The loop model is vectorised and
       takes about 0.1 s a design over the whole grid on 8 cores
       (welt_method.rst, section 7), a hundred times the plan's estimate.
   * - 9
     - With an ideal 10 mA current sink as load, the startup testbench pulls
       VOUT to -12 V during the VIN ramp, and to thousands of volts at 0 pF.
       The divider then carries -8.9 V to the pair gate, which trips the SOA
       check falsely and models a start no circuit can make.
     - minor
     - The startup testbench loads VOUT with a resistor of 1.2 V/iload.
     - Startup testbench at 0 pF and 100 pF.
     - covered. The startup testbench loads VOUT with a current in
       proportion to VOUT, a resistor of 1.2 V/iload that vanishes at zero
       load, and VOUT stays between 0 V and 2.04 V in every start at 0 pF
       and 100 pF (ldo.rst, section 5.6).
   * - 10
     - The plan ran ``welt compare`` ahead of ``signoff run``. At that point
       report.json is absent or left from an earlier run, because signoff
       clears its folder on every run.
     - minor
     - ``welt compare`` is split. The schematic part runs before signoff and
       the extracted part after it, and it fails on a report that is missing
       or older than the GDS.
     - Tests of ``welt compare`` against a missing and a stale report.
     - covered for the schematic part, which tests/test_compare.py holds to
       a missing, foreign and stale report and which ``make test`` runs
       after the sign-off run of the schematic. The extracted part follows
       the layout.
   * - 11
     - The optimiser drives the width of Mo onto the headroom limit. Rounding
       to whole fingers after the run then violates that limit, and the
       fixed seed repeats the failure on every run.
     - minor
     - Finger and device counts are integer variables of the differential
       evolution (``integrality``), and the rounded result is checked
       against every constraint again.
     - An optimiser test checks the committed, rounded sizing against every
       constraint.
     - open: optimiser

2. Second review
================

A second review read the plan and the locked specification only, and nothing
was simulated. Each case is answered by a rule in the regulator's datasheet
(ldo.rst, section 4), and every run those rules ask for is built. The pending
list takes no new rows, so each case is carried there by the entry of the row
it extends.

The cases and their answers are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 40 16

   * - No.
     - Case
     - Answer
     - Status
   * - 1
     - The phase margin row breaks the loop at SENSE, but Cc, its buffer and
       the gate of Mo still close a loop through VOUT, and so does the boost,
       which idles at the operating point. With an unstable inner loop the
       AC curve stays smooth and can still show 60 degrees (3 mA, 33 pF).
       The step and start-up testbenches settle only at the ends of the load
       and capacitance ranges, so every row passes while the regulator
       oscillates.
     - A second loop probe breaks the loop at the joined gates of Mo and MS
       over the locked grid, and small load steps at every point of the loop
       grid fail on ringing that does not decay. Carried by
       ``ldo:spec:phase_margin*``.
     - open: phase_margin_gate. On the schematic the loop opened at the
       gates of Mo and MS misses 45 degrees at 31 of 100 points (34.2
       degrees worst, ss_cold_min, 1 mA, 100 pF), and Welt's model misses at
       98 of 180 (welt_method.rst, section 5.5). The small load steps of the
       ring testbench decay within 1.17 us at every point of the grid,
       under the 2 us of ``settling_ring``, so no point rings on.
   * - 2
     - At ff_cold_max with no load and 100 pF, VIN rises at 0.36 V/us while
       the gate of Mo is held low. Only Ib1 (about 3 uA) can lift about 4 pF
       of gate by 0.7 V, which takes about 1 us, so VOUT reaches about
       1.55 V. The divider and sense mirror (2 uA to 6 uA) need 6 us to
       18 us to pull it back. The start-up row times only the final settling
       and passes, and at 0 pF it would pass a peak near 3.6 V.
     - The startup testbench prints the peak of VOUT, and a project row
       holds it to at most 1.32 V. A fast turn-off of Mo at start-up is the
       circuit fix, still to be designed. Carried by ``ldo:spec:startup*``.
     - open: startup_peak. The peak is 2.04 V at ff_cold_max with 0 pF and
       1.96 V with 100 pF, and 7 of the 20 starts pass 1.32 V, all at no
       load. The rising VIN turns the boost on through Cb, and with the
       boost's output cut the same starts peak at 1.22 V to 1.27 V in
       scratch runs (ldo.rst, section 5.6).
   * - 3
     - At 3.6 V and a step from 0.1 mA to 10 mA, the boost pulls about
       0.5 mA from the gate of Mo and a slow clamp lets the gate reach 0.1 V,
       which gives Mo 3.5 V from gate to source. VOUT stays well behaved and
       every locked row passes, because no row reads the soa figures and
       ``make test`` never runs the soa testbench.
     - ``make test`` runs the soa testbench at ff_hot_max and ff_cold_max
       with 0 pF and 100 pF and fails on any device past \|VGS\| 3.3 V,
       \|VGD\| 3.3 V or \|VDS\| 3.6 V. Carried by ``ldo:spec:soa*``.
     - open: soa_gate and soa_drain, missed (section 1, finding 7). The
       worst gate voltage comes from the boost at the load release, not
       from the clamp.
   * - 4
     - VREF comes from the PLL's bias block, and the plan does not say what
       supplies that block. If it runs from VOUT, VREF and with it the target
       stay at 0 V, and nothing brings VOUT up, since the start-up branch
       only starts the regulator's own bias. The start-up row still passes
       because its testbench drives VREF from an ideal source.
     - The VREF port is specified as coming from a block supplied from VIN
       and valid while VOUT is 0 V. The startup testbench adds a case in
       which VREF rises after VIN. Carried by ``ldo:spec:startup*``.
     - open: startup_vref_late. The late start reaches 1.2 V within 28.1 us
       of VREF at every corner except ff_hot_max with no load, where VOUT
       rests at 1.241 V, outside the 2 % band, for the no-load offset of the
       load regulation row (ldo.rst, section 5.6).

3. Third review
===============

The schematic of the starting design missed four binding rows for reasons of
structure, so the plan gained a revision (Welt and the DCF regulator: design
plan, section 12). Its review (Design review of the plan, third review) gave
findings 16 to 20, which are carried below. The first revision replaces the
boost with a load-step path. Its proposal, section 3.1, was reviewed before it
was drawn by a review that had no part in it and was given only the locked
specification, the plan, the proposal and the proposed netlist. That review
ran the cases of its findings 21 to 26 on scratch decks of the plan's
testbenches, with the same netlist less the path as reference.

3.1 Load-step path
------------------

The boost is replaced by a dip detector, cell ``ldo_dip``, that adds current
to the tail of the error amplifier. The pair steers the added current onto
the gate of Mo only while FB is below VREF, so the path needs no turn-off of
its own at the gate. A fall of VOUT is coupled through CD onto DIPS, the
source of the common-gate MDC, whose current rises by e for every n kT/q of
the fall. MDL supplies 0.9 of the rest current I0 of MDC (0.3 Ib1), so the
excess flows in the diode MDD, and the twelve copies of MDD in MDO pass it to
DIPM. Once the copy exceeds the bleeder MDB (0.6 Ib1), DIPM rises and MDT
adds ten times the excess to the tail. MDM caps the copy at 16 Ib1. The
devices are listed in ldo.rst, section 3.4.

The proposal gave the following figures, with the corrections of finding 25.

============================  ==================================================
Property                      Figure of the proposal, from scratch runs
============================  ==================================================
Rest current                  1.31 uA at ff_hot_max and 3.6 V, within the 2 uA
                              share; MDD carries about 0.05 I0
Peak added tail current       52 uA to 56 uA at ss_cold_min, 102 uA to 115 uA at
                              tt_nom, ss_hot_min and ff_cold_max, 164 uA to
                              181 uA at ff_hot_max
Time to the first 1 uA        5.1 ns to 7.8 ns at 0 pF, 15.5 ns to 21.5 ns at
                              100 pF
Ripple path                   DIPD is a diode node referred to VIN, and the
                              bleeder holds DIPM near 0 V, so MDT carries no
                              VIN ripple into the tail
Extra loop                    VOUT, DIPS, DIPD, DIPM, the tail, the pair and the
                              gate of Mo; open at rest, since MDT is off
Device voltages at 3.6 V      the cascode MDK keeps DIPP one PMOS threshold
                              above ground, so MDO sees at most VIN less that
                              threshold from gate to drain
============================  ==================================================

Three changes were made after the review, each for a finding below. The
keeper MDP feeds the cascode 0.03 Ib1 so that DIPP never floats at rest. CIB
(1 pF) holds the buffer gate IB, into which CD and the gate of MDC coupled
VOUT. MDM is drawn 160/4 at the length of MB3, as Welt models it. The loop,
loop_gate, psrr, step and ring testbenches add a shunt of 10 Tohm from every
node to ground (finding 23).

3.2 Findings
------------

The findings are listed in the table below. The runs named in the status
column are the whole sign-off run of the revised schematic on 25 December
2026 (ldo.rst, section 5.2) and the runs of welt_method.rst, sections 5.6
and 6.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 22 21 14

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
     - Status
   * - 16
     - A path resting near a microampere with current gain after it cannot
       meet 80 mV: ideal pull-down laws on the gate of Mo need about 100 uA
       on a dip of a few millivolts, and the bare schematic was above Welt's
       worst estimate.
     - major
     - A load-step path with voltage gain or a threshold ahead of its output
       device, resting within 2 uA; an ideal-law yardstick deck; Welt's
       undershoot held to the step testbench within 25 %.
     - ``make yardstick``; the step testbench at every corner beside Welt's
       estimate (ldo.rst, section 5.5); tests/test_ldo.py at ff_cold_max
       with 100 pF.
     - open: undershoot, 134 mV to 233 mV (232.8 mV at ss_hot_min, 0 pF),
       against 260 mV to 467 mV before. Welt lies 6 % to 26 % below the
       testbench, and 7 % above it at ff_cold_max with 100 pF.
   * - 17
     - Start-up at no load peaks at 1.85 V to 2.02 V, and at ff_hot_max VOUT
       rests outside its window.
     - major
     - The second revision owns the fast turn-off of Mo and the no-load
       offset.
     - startup testbench with ``startup_peak`` at every corner.
     - open: after the second revision every start settles within 41.7 us
       and the no-load offset is gone, but the peak is 1.90 V at tt_nom
       with no load and 0 pF, and 14 of 20 starts pass 1.32 V (sections
       3.3 and 3.4, finding 32). Carried by ``ldo:spec:startup*``.
   * - 18
     - The ramp estimate is too slow for a 50-by-100 search on two cores.
     - major
     - The optimiser issue searches with the full network at the binding
       points and a charge-balance undershoot.
     - ``welt size`` timed in CI.
     - open: optimiser
   * - 19
     - The loop at 0 A has 18 to 33 degrees at 100 pF, and a decay test
       alone passes it.
     - major
     - A project row at 0 A and a ring step of 0 A to 5 uA, in the second
       revision.
     - loop and loop_gate at 0 A; ring at 0 A.
     - covered for the margin: 52.9 degrees at SENSE and 55.1 degrees at
       the gates worst at no load (ff_cold_max, 100 pF) in the sign-off run
       of section 3.4, against 18.3 degrees before. open for the ring: the
       0 A to 5 uA step decays in 4.93 us at ss_hot_min, 100 pF, against
       2 us (``settling_ring_no_load``).
   * - 20
     - A net pull of 20 nA on the gate of Mo at no load moves VOUT by
       2.6 mV at ss_cold_min, where load regulation is 4.95 mV.
     - minor
     - Welt prints the path's net current into the gate at no load, held
       to 1 nA by its ``gate_current`` check.
     - ``welt predict``; tests/test_paths.py; dcload at every corner.
     - covered for the path: 0.012 nA worst (ff_hot_max), against 25.9 nA
       for the starting boost. dcload gives 4.904 mV at ss_cold_min (4.945
       mV before) and 5.004 mV at ff_cold_max (4.990 mV before). The rise at
       ff_cold_max comes with the boost removed, whose net pull had lowered
       it; the path changes it by less than 1 uV in a scratch run without
       it.
   * - 21
     - The undershoot row fails at every corner, 181.5 mV to 273.5 mV. The
       path adds its first 1 uA of tail current only once the dip is 183 mV
       to 262 mV deep at 0 pF, because DIPD and DIPM must each move about a
       threshold from a sub-microampere rest.
     - major
     - The output device should rest just below its turn-on with voltage
       gain ahead of it. No such path was found within the 2 uA share; the
       scratch attempts are in welt_method.rst, section 5.6.
     - step testbench at every corner.
     - open: carried by ``ldo:spec:undershoot*``.
   * - 22
     - With the path held on by a 1 uA sink at DIPS (26 uA to 56 uA added
       to the tail) the gate-loop margin falls to 12.4 degrees at
       ff_hot_max (1 mA, 33 pF) and 16.4 degrees at ss_cold_min (1 mA,
       100 pF). The 0 pF ramp rings for 5 to 9 swings above 10 mV.
     - major
     - The margin must hold with the path conducting. Copies of the added
       tail into both buffer sinks cut the swings to 4 to 6 in a scratch
       run but added 10 mV to 40 mV of undershoot, and were not taken. The
       inner loop is the second revision's.
     - loop_gate with the path held on, and a ring step that fires it.
     - open: no testbench holds the path on yet. Carried by
       ``ldo:spec:phase_margin_gate*``.
   * - 23
     - ngspice reports converged operating points that are not solutions:
       2.8 dB of PSRR at ss_hot_min (50 uA, 100 pF), loop_gate at VOUT
       0.44 V and 4.14 V, and 21 of 40 mismatch samples false at
       ss_cold_min with no load.
     - major
     - The false points are numerical. The loop, loop_gate, psrr, step and
       ring testbenches add a shunt of 10 Tohm on every node, which draws
       at most 0.4 pA a node. The keeper MDP gives DIPP a DC path. The
       testbenches that walk VIN from 3.6 V need neither.
     - the whole sign-off run; the loop testbench prints nothing away from
       regulation.
     - covered: every operating point of the sign-off run regulates. In a
       scratch run of the 350 operating points of the loop, loop_gate,
       psrr, step, ring and iq testbenches, each solves without a fallback
       with the shunt, and 40 land away from regulation without it.
   * - 24
     - The path fires while the overshoot of the load release decays, and
       VOUT dips 44.2 mV below its final value at ff_hot_max, 100 pF.
     - minor
     - No binding row fails. The path reacts to the falling slope of VOUT
       while it is still above target.
     - step testbench, settling after the release.
     - open: no row reads it; the step testbench prints the swings after
       each edge (section 4.4).
   * - 25
     - Figures of the proposal did not hold: the time to act, the charge of
       the output node and the bare undershoot it was set against.
     - minor
     - Corrected in section 3.1, and the step figures are now set against
       the schematic of the starting design from the same kind of run.
     - step testbench.
     - covered
   * - 26
     - Start-up at 10 mA exceeds 1.32 V at tt_nom and ff_cold_max, with or
       without the path; the path conducts briefly while the bias starts.
     - minor
     - The start-up turn-off of the second revision, which must also keep
       the path from pulling while the bias starts.
     - startup testbench at every corner.
     - open: worse with CIB, 1.99 V at ff_cold_max, 100 pF. Carried by
       ``ldo:spec:startup*``.

3.3 No-load balance and the inner loop
--------------------------------------

The second revision repairs the balance of the current feedback at no load,
the margin of the inner loop at the gate of Mo and the margin at no load.
Its proposal was reviewed before it was drawn by a review that had no part
in it and was given only the locked specification, the project rows, the
plan, the testbenches, the proposal and its netlist, with the schematic of
the first revision as reference. That review ran its cases on scratch decks
of the plan's testbenches and gave findings 32 to 40 below.

At no load the first revision fed the fixed part of the tail and the fixed
sinks of both buffers, about 2.5 Ib1 a side, through the mirror load MA3/MA4,
whose VSG then stood 0.38 V above that of Mo at ff_hot_max. MA4, whose drain
is the gate of Mo, sat at the 0.12 V VSG of Mo and carried 12 % less than
MA3, and the pair had to cancel the difference. The proposal has five parts,
listed in the table below.

==================  ==========================================================
Part                Proposal as reviewed
==================  ==========================================================
Load sources        MF3 and MF4, PMOS 95.6/5 on the bias gate PB, feed 0.9 of
                    the fixed share of each side into DIODE and GATE, so that
                    MA3 and MA4 carry only the share that follows the load.
                    Every PB device moves to L 5 um at four times its W/L.
Minimum load        MBL, NMOS 160/1 on NB, sinks 8 Ib1 from VOUT, which lifts
                    the VSG of Mo at no load and its transconductance for the
                    output pole.
Light fixed tail    MT0 falls from Ib1 to 0.25 Ib1 and the tail's share of
                    the sensed current rises from 10/8 to 24/8, so that at no
                    load the pair follows the minimum load. The mirror load
                    grows from 9 to 28 fingers to stay at the density of Mo
                    at 10 mA.
Flatter Ib1         RB and RX become ``rppd`` (121 um and 436.7 um, 0.5 um
                    wide). Ib1 spans 0.66 uA to 1.55 uA over the corners in
                    Welt's model instead of 0.51 uA to 2.60 uA.
Inner loop          The buffers' share of the sensed current rises from 4/8
                    to 16/8, and CX, MIM of 30 um a side, joins GATE to BUF.
==================  ==========================================================

Three changes were made after the review, each for a finding below. MF3 and
MF4 no longer hang on PB. MCR and MQR, a quarter-size copy of MC and its
fixed sink, feed the diode MFD, and MF3 and MF4 (90/5) copy MFD so that each
carries 0.9 of the buffer's fixed sink, less than what the buffer draws at
every corner, and nothing while the buffer gate is still low at start-up.
The PB devices return to the sizes of the first revision. The loop,
loop_gate, psrr, ring and step testbenches let ngspice's transient operating
point run for 200 us instead of its default 10 us. The part of the review's
fix for finding 32 that keeps the fixed tail at Ib1 was not taken, because
the margin at no load needs the light tail (welt_method.rst, section 5.7).

3.4 Findings of the second revision
-----------------------------------

The findings are listed in the table below. The runs named in the status
column are the whole sign-off run of the drawn schematic on 25 December 2026
(ldo.rst, section 5.2) and the scratch runs of welt_method.rst, section 5.7.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 22 21 14

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
     - Status
   * - 32
     - The start-up peak of the proposal reached 3.09 V at ff_cold_max with
       no load and 0 pF (1.28 V on the first revision). PB lagged VIN while
       it ramped, so MF4, MC and MC2 stayed off and only MA4 lifted the
       gate.
     - major
     - MF3 and MF4 copy a replica of the buffer's fixed sink instead of
       hanging on PB, so they carry nothing until the buffer gate is up,
       and the PB devices return to their first sizes. A capacitor of about
       10 pF from PB to ground, which the review of the start-up attempts
       also tried, was not taken because it lets VIN ripple through every
       PB copy (PSRR at 50 uA fell to 8.6 dB to 11.8 dB in scratch runs).
     - startup testbench at every corner.
     - open: the peak is 1.90 V at tt_nom with no load and 0 pF, 14 of 20
       runs over 1.32 V. Carried by ``ldo:spec:startup*``.
   * - 33
     - The proposal did not start at ss_cold_min with no load within 80 us,
       because the gate area on PB grew from about 770 um2 to 5780 um2
       while the start-up branch was unchanged.
     - major
     - Fixed with finding 32: the PB devices are back to their first
       sizes.
     - startup testbench at ss_cold_min.
     - covered: every start settles, 41.7 us worst (ss_cold_min, no load,
       0 pF) and 24.9 us after a late VREF.
   * - 34
     - At ss_cold_min Newton, gmin and source stepping all fail, and the
       transient operating point that ngspice falls back to stops after
       10 us with the buffer gate IB still near 0.37 V instead of 0.85 V.
       The loop_gate bench read 13.0 degrees at 1 mA, 100 pF from that
       state, and the ring bench 7.5 us at 50 uA, 33 pF.
     - major
     - The loop, loop_gate, psrr, ring and step benches run the transient
       operating point for 200 us. With more gmin and source steps instead,
       Newton converged on a state with VOUT at -0.16 V under the ideal
       current load, which the benches reject.
     - the whole sign-off run of the drawn schematic.
     - covered: the same points read 44.0 degrees and 1.23 us is the worst
       ring decay of the grid. Newton still fails at ss_cold_min, so those
       points start from the settled transient.
   * - 35
     - The gate margin at ss_cold_min, 1 mA, 100 pF is 44.0 degrees, the
       one point of 120 under 45, and CX of 20 um to 35 um moves it by under
       a degree.
     - major
     - No change found inside the budgets of this revision; the scratch
       attempts are in welt_method.rst, section 5.7.
     - loop_gate testbench over the grid.
     - open: 44.0 degrees. Carried by ``ldo:spec:phase_margin_gate*``.
   * - 36
     - The no-load balance rests on the sources matching the fixed sinks.
       On the proposal MQ02 gave 1.76 Ib1 at 0.16 V of drain voltage at
       ss_cold_min, and MF3 6 % wider raised load regulation to 21.6 mV,
       about 3.5 mV per percent.
     - major
     - The sources now copy a replica of MC and its fixed sink at the same
       buffer gate, so the drain voltage of the sink is copied too, and they
       feed 0.9 of the buffer's fixed sink only, leaving MA3 the tail's
       share and a tenth of the buffer's. The fixed sinks moved to L 5 um.
     - dcload at every corner, and over 40 mismatch samples.
     - open: ``load_regulation_mismatch`` gives 19.1 mV (66.4 mV before), 61
       of 200 samples over 5 mV.
       Nominal load regulation 3.35 mV worst (ff_hot_max).
   * - 37
     - MA2 reaches 3.60 V from gate to drain in the late start at
       ff_cold_max (3.20 V on the first revision), and MDC 3.35 V to 3.40 V.
     - major
     - A cascode on the drain of MA2 is the fix; it is not drawn in this
       revision.
     - soa testbench at both 3.6 V corners.
     - open: 3.59 V (MA2, ff_cold_max, 100 pF). Carried by
       ``ldo:spec:soa_gate*``.
   * - 38
     - The quiescent current at ff_hot_max and 3.6 V was 27.40 uA, which
       leaves 2.6 uA, and a load-step path resting at 2 uA would leave
       0.6 uA.
     - minor
     - Noted for the third revision. A trim of the minimum load was not
       run.
     - iq testbench.
     - open: 27.78 uA on the drawn schematic, 2.2 uA left.
   * - 39
     - PSRR at 100 kHz, 50 uA, ss_hot_min falls to 30.5 dB (33.1 dB on the
       first revision), because the light fixed tail lowers the pair's
       transconductance at light load.
     - minor
     - The tail's share of the sensed current was raised from 10/8 to 24/8
       for it.
     - psrr testbench.
     - covered, thinly: 30.04 dB at ss_hot_min, 50 uA, 100 pF.
   * - 40
     - The ground current at 10 mA doubles to 520 uA at ff_hot_max, from
       the 24/8 tail and 16/8 buffer shares.
     - minor
     - No row limits it.
     - operating point at 10 mA.
     - not judged

4. Fourth review
================

The second revision met load regulation and the margins at no load, but not
the undershoot row, and the plan gained section 13 (Welt and the DCF
regulator: design plan, section 13). Welt's undershoot bound and the
candidates of welt_method.rst, section 5.8, came first. The proposal below,
section 4.1, was then reviewed before it was drawn by a review that had no
part in it and was given only the locked specification, the project rows,
the plan, the testbench decks, the proposal and its netlist, with the
netlist of the second revision as reference. That review ran its cases on
scratch decks of the plan's testbenches and gave findings 41 onwards,
section 4.2.

4.1 Second load-step path
-------------------------

The dip detector is replaced by the cell ``ldo_fast`` of the table below,
with Ib1 the minimum bias current and a sense unit one 20/1 NMOS on SG, the
gate of the sense mirror.

======  ==============================  ================================================
Device  Size                            Function
======  ==============================  ================================================
MRS     NMOS 20/1, 28 in parallel, SG   copies 28 sense units
MRC     NMOS 5/1, 8 in parallel, NB     cascode of MRS, holds the copy under about
                                        2 Ib1
MPO     PMOS 3/4, gate PB               offset of 0.3 Ib1 into PR
MFS     NMOS 20/1, 3 in parallel, SG    fade, 3 sense units
MFD     PMOS 4/1, diode                 input of the fade mirror
MFO     PMOS 4/1                        feeds the fade into PR
MPR     PMOS 2/0.5, diode               carries the copy less the offset and the fade
R1      rhigh 310 um                    ties PI to PR at DC
CD      MIM 55 um x 55 um               couples VOUT onto PI
MI      PMOS 4/0.5, 64 in parallel      gain stage, 128 times MPR, drain X
MXL     NMOS 20/1                       load of X, a diode at DC through R2
R2      rppd 48 um                      from X to DX, the gate of MXL
CX      MIM 30 um x 30 um               holds DX during a fall of VOUT
CC      MIM 40 um x 40 um               couples X onto MG
MBP     PMOS 1/4, gate PB               fixed bias of about Ib1/10 into MD
MBD     NMOS 20/1, 2 in parallel        diode that sets MG at DC
RG      rhigh 1500 um                   from MD to MG
RS      rppd 2/8                        source degeneration of MO
MO      NMOS 20/0.6, 4 in parallel      adds to the tail
CIB     MIM 25 um x 25 um               holds the buffer gate IB
======  ==============================  ================================================

Its output MO adds current to the tail, so its rest returns through
the pair and the mirror load, and it rests at a fixed fraction of a
microampere at every load. Its gain stage MI rests at tens of microamperes
at the start of the load step, from a reference that follows the sensed
current, and at nanoamperes at no load. The rise of the gain stage's output
X on a fall of VOUT reaches MO through the MIM capacitor CC, so the output's
rest does not follow the load. The candidates before it were scored in
Welt and run on scratch netlists (welt_method.rst, section 5.8). Those whose
output rested at tens of microamperes on the tail at light load reached
109 mV to 121 mV at ss_hot_min, but left 8 to 17 degrees of gate margin at
50 uA to 200 uA with 100 pF, and this one keeps the output's rest small for
that reason. The proposal gave the following figures on the scratch
testbenches, against the second revision in parentheses.

===============================  ====================================================
Property                         Figure of the proposal, from scratch runs
===============================  ====================================================
Rest currents                    MO 0.16 uA (ss_hot_min) to 0.34 uA (ff_hot_max) at
                                 0 A and 0.1 mA; MI 72 uA to 101 uA at 0.1 mA and
                                 under 0.05 uA at 0 A; about 0.58 uA from VIN at no
                                 load at ff_hot_max
Quiescent current                27.50 uA at ff_hot_max and 3.6 V (27.78 uA)
Undershoot, ss_hot_min           197.4 / 203.7 / 193.7 / 181.5 mV at 0 / 10 / 33 /
                                 100 pF (263.4 / 285.6 / 274.9 / 244.4 mV)
Undershoot, ff_hot_max           160.8 / 150.1 / 130.9 / 117.5 mV (236.8 / 252.8 /
                                 228.1 / 193.6 mV)
Both edges                       MO turns off as VOUT rises, so the path does not
                                 act on the release; release peak 1.414 V at 0 pF
                                 (1.431 V to 1.437 V); VOUT while the load is high
                                 at most 1.294 V
Ripple path                      MO's gate is held by a diode through RG and
                                 referred to ground, and its rest is common to
                                 both sides of the pair; PSRR 30.26 dB at
                                 ss_hot_min, 50 uA, 100 pF (30.04 dB)
Loop at rest                     gate margin 51.5 / 48.6 / 46.6 deg at 50 / 100 /
                                 200 uA with 100 pF, ss_hot_min (50.8 / 48.1 /
                                 46.8 deg); 43.3 deg at ss_cold_min, 1 mA, 100 pF
                                 (44.0 deg)
Gain on a dip                    29 times the gain at rest, from a probe of the
                                 cell alone at ss_hot_min, 0.1 mA
Device voltages at 3.6 V         within the limits through the step at ff_hot_max;
                                 MI 3.263 V from gate to drain, MRC 3.550 V from
                                 drain to source
Start-up through it              not run for the proposal; MO rests on a diode set
                                 by PB and cannot act until the bias has started
===============================  ====================================================

The proposal does not meet the undershoot row. Its output starts from a
fraction of a microampere, so it acts about 5 ns into the ramp, when VOUT
has already fallen by about 120 mV, while Welt's bound asks for 100 uA
within 1 ns (welt_method.rst, section 5.8).

4.2 Findings
------------

The review's findings are listed in the table below. Its runs are scratch
runs of the plan's testbenches on the proposal's netlist and on the second
revision's, at the points named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 22 21 14

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
     - Status
   * - 41
     - With MO held at 55 uA to 66 uA, as while the path fires, the gate
       margin at 50 uA falls to 9.8 deg (ss_hot_min), -1.9 deg
       (ss_cold_min) and 6.1 deg (ff_hot_max) at 0 pF, and to 21.0 deg to
       31.9 deg with 100 pF. The step testbench rings while the path fires
       (VOUT 1.040 V to 1.279 V at ff_hot_max, 0 pF, period about 12 ns),
       and MO reaches about 270 uA, not the 90 uA stated.
     - major
     - Limit MO's current while it fires to what the gate loop tolerates,
       and clamp the swing of MG and X.
     - loop_gate with a scratch 60 uA and 100 uA held into MD, at
       ss_hot_min, ss_cold_min and ff_hot_max; step at ff_hot_max.
     - open: the path was not kept (section 4.3); a path that fires is
       to be judged with the gate loop held on
   * - 42
     - The gate margin with 100 pF falls under 45 deg at three grid points
       that the second revision meets: 44.78 deg at ss_cold_min, 200 uA,
       44.62 deg at tt_nom, 1 mA and 44.41 deg at ff_cold_max, 1 mA, and
       the pending point at ss_cold_min, 1 mA from 44.04 to 43.27 deg.
     - major
     - Lower the path's gain at rest where MI conducts, from 200 uA to
       1 mA.
     - loop_gate, 100 pF, at ss_cold_min, tt_nom and ff_cold_max.
     - open: the path was not kept (section 4.3); the repair traced it to
       the 31 sense units the cell adds on SG
   * - 43
     - In the late start at ff_hot_max CD lifts PI above VIN, and MI holds
       3.659 V (0 pF) and 3.741 V (100 pF) from gate to drain for 10 us to
       12 us.
     - major
     - Hold PI within a threshold of VIN, or cascode the drain of MI.
     - soa testbench with the cell's nodes, ff_hot_max and ff_cold_max.
     - open: the path was not kept; a clamp at one threshold above VIN
       is not enough, a cascode on MI is
   * - 44
     - The DC testbenches that start at 3.6 V and 10 mA do not converge
       reliably: dcload fails at tt_nom, and the accuracy testbench at
       ff_cold_max without mismatch and at 3 of 10 mismatch seeds, with
       ngspice reporting a singular matrix at PI.
     - major
     - Give PR and PI a defined DC state at every load, for example a
       bleed that keeps MPR weakly on at 10 mA.
     - dcload at every corner; accuracy at 1.5 V, 10 mA over ten seeds at
       ff_cold_max and tt_nom.
     - open: the path was not kept; a bleed of 1 Gohm from PR to VIN
       made every failing run converge in the review (dcload 1.431 mV at
       tt_nom)
   * - 45
     - The start-up peak at no load rises: 1.405 V and 1.461 V at
       ss_cold_min (1.201 V and 1.202 V before), 2.068 V at tt_nom with
       100 pF (1.625 V). MO fires during the start, up to about 430 uA at
       tt_nom.
     - major
     - Hold MO off until the regulator is in regulation.
     - startup testbench at every corner with no load.
     - open: the path was not kept; with MO's gate tied low the review's
       start-up peaks stayed at or under 1.244 V
   * - 46
     - The undershoot row is missed at every point but one (ff_cold_max,
       100 pF): 197.4 to 203.7 mV at ss_hot_min, 117.5 to 160.8 mV at
       ff_hot_max.
     - major
     - A path that acts in the first 2 ns to 3 ns of the ramp, or the row
       named out of reach by the rule of the plan's section 13.2.
     - step testbench at every corner and load capacitance.
     - open: carried by ``ldo:spec:undershoot*`` (285.6 mV on the
       committed schematic)
   * - 47
     - The release peak row is missed at every corner at 0 pF (1.333 V to
       1.414 V), and the path does not act on the rising edge of VOUT.
     - major
     - A pull-up of the gate while VOUT rises.
     - step testbench at every corner and load capacitance.
     - open: carried by ``ldo:spec:release_peak*`` (1.44 V on the
       committed schematic)
   * - 48
     - After a hold of 28 us at 10 mA, MG overshoots its rest when X
       returns after the release, and MO carries 8 uA to 24 uA for tens of
       microseconds, lifting VOUT by 0.6 mV to 1.7 mV.
     - minor
     - A diode from MG to MD, or a time constant of RG and CC short
       against the shortest hold.
     - step with the release at 30 us, at four corners.
     - open: the path was not kept; no testbench holds 10 mA for 30 us
   * - 49
     - The ground current at light load rises to 135 uA to 216 uA at
       100 uA to 500 uA at ff_hot_max (33 uA to 54 uA before), because MI
       mirrors MPR 128 times.
     - minor
     - No row judges it; state it over the load sweep for the PLL's
       supply budget.
     - DC load sweep of the current from VIN at ss_hot_min and ff_hot_max.
     - not judged: no row limits the ground current
   * - 50
     - The ring decay at no load, already missed, grows from 4.93 us to
       5.55 us at ss_hot_min, 100 pF.
     - minor
     - Score the ring at no load with the path.
     - ring testbench, ss_hot_min, 0 A, 100 pF.
     - open: carried by ``ldo:spec:settling_ring*`` (4.93 us on the
       committed schematic)
   * - 51
     - The soa testbench names the nodes of ``ldo_dip`` and stops on the
       proposal.
     - minor
     - Its terminal list takes the nodes of ``ldo_fast`` in the same
       change as the cell.
     - soa testbench.
     - covered in the drawn tree, whose soa testbench took the nodes of
       ``ldo_fast``; the committed soa testbench names the dip detector
       again

The review found sound, at the points it ran: the settling, PSRR at 50 uA,
1 mA and 10 mA, the gate margin at rest with 0 pF and at ss_hot_min and
ff_hot_max with 100 pF, the quiescent current at every corner and at
3.6 V and over 20 mismatch seeds at ff_hot_max (26.44 uA to 29.97 uA),
MI resting under 0.05 uA at no load, load regulation where dcload
converged, VOUT over the DC load sweep within 0.104 mV of the second
revision, the start-up at 10 mA and the settling of every start.

4.3 Outcome
-----------

The proposal was drawn as ``ldo_fast`` in place of ``ldo_dip``, sized by
``welt apply``, and its schematic netlist matched the reviewed netlist
device for device. A whole ``signoff run`` of that tree in a second clone
(25 December 2026, five cores) gave the figures in the table below, beside
those of the second revision from the run of .ci/run at commit 4a60805.

===========================  =================  =====================================  ======================================
Row                          Limit              Second revision                        ldo_fast drawn
===========================  =================  =====================================  ======================================
undershoot                   <= 80 mV           285.6 mV (ss_hot_min, 10 pF)           203.7 mV (ss_hot_min, 10 pF)
release_peak                 <= 1.32 V          1.437 V (ff_hot_max, 0 pF)             1.414 V (ss_hot_min, 0 pF)
phase_margin                 >= 45 deg          49.3 deg                               50.6 deg
phase_margin_gate            >= 45 deg          44.0 deg, 1 point of 100 under         43.3 deg, 6 points under
phase_margin_no_load         >= 45 deg          52.9 deg                               41.9 deg (ff_cold_max, 100 pF)
phase_margin_gate_no_load    >= 45 deg          55.1 deg                               39.0 deg (ff_cold_max, 100 pF)
load_regulation              <= 5 mV            3.35 mV                                no figure: dcload fails at tt_nom
accuracy_yield               >= 0.95            1.0                                    no figure: 6 of 200 runs fail
psrr_100k                    >= 30 dB           30.04 dB                               30.26 dB
quiescent_current            <= 30 uA           27.78 uA                               27.50 uA
settling_ring_no_load        <= 2 us            4.93 us                                5.55 us
startup_peak                 <= 1.32 V          1.90 V                                 2.07 V (tt_nom, 100 pF)
soa_gate                     <= 3.3 V           3.59 V (MA2)                           3.74 V (MI, ff_hot_max, 100 pF)
===========================  =================  =====================================  ======================================

The drawn path lowers the undershoot by 82 mV and the release peak by
23 mV, but it loses four rows that the second revision meets: both margins
at no load, load regulation and the accuracy yield, the last two because
the DC testbenches no longer converge (finding 44). At no load MO's fixed
rest of 0.1 uA to 0.34 uA is as large as the tail itself, and raises the
pair's transconductance where the output pole with 100 pF is lowest. The
start-up peak and the gate voltage of MI rise as well (findings 43 and 45).
The path was therefore not kept, and the drawn schematic stays the second
revision. Repairs were tried on scratch netlists after the review. A
1000 um ``rhigh`` from PR to VIN made dcload converge at every corner and
the accuracy testbench at every corner and over ten mismatch seeds
(finding 44), and a clamp of PI with two diodes under MXL held MI under
3.3 V (finding 43). The margins at no load came back only as MO's rest was
cut, and with MO's bias removed the undershoot returned to the second
revision's 284.7 mV, while the start-up peak at no load rose to 2.33 V at
ff_cold_max with 100 pF and the gate margin lost 0.4 to 0.7 degrees at
200 uA to 1 mA. That loss came from the 31 sense units that MRS and MFS
add on SG: with their gates moved off SG the margin came back to within
0.04 degrees (finding 42). The figures of the drawn path and of the repairs are
recorded with the other candidates in welt_method.rst, section 5.8.

4.4 Findings carried into this revision
---------------------------------------

The findings of earlier reviews that bear on this revision are listed in the
table below, each with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Finding
     - Case
     - Run and status
   * - 24 (section 3.2)
     - The path fires while the overshoot of the load release decays and
       VOUT dips under its final value.
     - The step testbench prints the swings beyond 10 mV after each edge
       (``rise_swings``, ``fall_swings``). In the sign-off run of the
       drawn ``ldo_fast`` the fall gave 2 swings at every one of the 20
       points, so that path did not fire after the release within the
       testbench's 4 us. After a hold of 28 us it did (finding 48). The
       schematic as committed keeps the dip detector, whose fall swings
       are in ldo.rst, section 5.5. Open for the dip detector.
   * - Rest over mismatch
     - Seed 8 lifts the copy past the bleeder at rest.
     - ``quiescent_current_mismatch``: MDS at L 5 um and the bleeder at
       1.5 Ib1 hold DIPM at or below 36 mV; seed 8 gives 30.28 uA through
       Ib1. Open.
   * - 27 (plan's fourth review)
     - A path whose devices on the gate rest at a current that follows the
       load puts an imbalance into the gate at every load.
     - Welt prints the net gate current over the whole load sweep and the
       move of VOUT it causes (``gate_shift_mv``), held to 1 mV at every
       corner by the ``gate_shift`` check of ``welt predict``; 0.0002 mV or
       less for the committed design and for every candidate of
       welt_method.rst, section 5.8. The candidates that rest on the tail
       return their rest through the pair; the scratch runs of the review
       held VOUT over the DC load sweep within 0.104 mV of the second
       revision. dcload at every corner is in the sign-off run of
       ldo.rst, section 5.2. Covered.
   * - 28 (plan's fourth review)
     - A path without a threshold has the same gain at rest as on a dip,
       and its gain at rest slows the loop and the ring.
     - ``welt study`` scores every candidate on the bound and the whole
       loop grid together, with the gain on a dip over the gain at rest
       (welt_method.rst, section 5.8). The ratio alone did not decide:
       the drawn path had 29, and still lost the margins at no load
       through its fixed rest. The loop, loop_gate and ring testbenches
       ran on the drawn path in the sign-off run above. Covered.
   * - Fast VIN rise
     - MDC, and MSU1 from gate to source, exceed the gate rating when VIN
       rises to 3.6 V within 1 us, first power-up included.
     - The soa testbench ramps VIN in 10 us. Open:
       ``ldo:spec:soa_gate*``.
