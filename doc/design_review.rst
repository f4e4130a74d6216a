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
