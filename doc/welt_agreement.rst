.. ===========================================================================
.. welt_agreement.rst  Welt's loop model held to the regulator schematic
.. ===========================================================================

=====================================
Welt: agreement with the schematic
=====================================

1. Comparison
=============

``welt compare --schematic`` holds the loop model to the transistor-level
schematic of the same design. It reads the phase margin and unity-gain
frequency that the loop bench printed at every point of the phase margin
row (five loads from 50 uA to 10 mA, four load capacitances from 0 to
100 pF, five corners) from the last ``signoff run``, runs ``welt.loop`` on
design/ldo/welt.toml at the same points and fails on any point where either
figure differs from ngspice by more than 20 %. A NaN prediction is a miss at
its point.

The run folder is judged before any figure is read. The command fails when
report.json, values.csv or a run log of the loop bench is missing or cannot
be parsed, when the report is of another configuration, when it is older
than the netlist it judged or its recorded netlist hash differs, when the
phase margin values are not of the schematic, when a run log disagrees with
values.csv, and when a grid point is missing or doubled (design review
finding 10). ``make test`` runs it after ``signoff run``, because the
regulator has no layout yet and the sign-off run judges the schematic. Points
outside 20 % pass CI only while signoff/pending holds ``welt:agreement`` or
its item ``welt:agreement:schematic``. Today it holds only
``welt:agreement:extracted``, so the schematic comparison gates CI.

Both sides open the loop by Tian's method at the same place. The loop bench
puts its probe between VOUT and SENSE, and the model between the nodes
``out`` and ``probe`` of its network. The bench reads the margin at the
first and the last downward crossing of 0 dB and keeps the smaller, and the
unity-gain frequency at the last crossing. The model takes the least margin
over every crossing and the highest crossing.

2. Result
=========

The run of 26 December 2026 (``signoff run signoff/ldo.toml``, then
``welt compare --schematic``, with the working tree that became the commit
of the dip detector's rest over mismatch) puts all 100 points within 20 %.
The worst point of each figure is given in the table below.

=====================  ==========  ==========  ==========  ==============================
Figure                 Welt        ngspice     Deviation   Where
=====================  ==========  ==========  ==========  ==============================
phase margin           58.3 deg    65.4 deg    -11.0 %     ff_hot_max, 200 uA, 100 pF
unity-gain frequency   0.970 MHz   0.849 MHz   +14.2 %     ff_cold_max, 50 uA, 33 pF
=====================  ==========  ==========  ==========  ==============================

The model's margin is below ngspice's at most points, so the model errs on
the safe side for the phase margin row. Before CIB held the buffer gate, the
coupling of the dip detector into it lowered the testbench's unity-gain
frequency at 200 uA by a fifth, which the model does not see, and 7 points
lay outside 20 % (22.5 % at tt_nom, 200 uA, 100 pF).

Every point is listed in doc/tables/agreement_schematic.csv, which
``welt compare --schematic --out doc/tables/agreement_schematic.csv`` wrote
in that run. Its columns are the corner, the load (A), the load capacitance
(F), both margins (deg), both unity-gain frequencies (Hz), the two
deviations (%) and whether the point lies outside.

.. csv-table:: Phase margin and unity-gain frequency at SENSE, Welt against ngspice
   :file: tables/agreement_schematic.csv
   :header-rows: 1

The loop opened at the gates of Mo and MS is not part of the gated
comparison. Read from the run of 24 December 2026 on the starting design, it
put 2 of 100 points outside 20 %,
both on the unity-gain frequency at ss_cold_min with no load capacitance
(104 MHz against 84 MHz at 10 mA, 78.7 MHz against 64.8 MHz at 3 mA). The
largest margin deviation there is -18 % (39.3 degrees against 47.9 degrees
at tt_nom, 3 mA, 10 pF). This reading was made by a script outside the
repository, is not repeated by CI and was not made again for the dip
detector.

3. Mends of the model
=====================

The first drawing of the schematic showed where the model departed from the
circuit. Each cause was found by comparing the operating point and the
device values of ngspice with the model's at tt_nom, 10 mA, 33 pF and at
ss_cold_min, and each was mended in ``welt.loop`` at its cause. The mends
are listed in the table below.

==============================  ===============================================================
Cause                           Mend
==============================  ===============================================================
Minimum bias                    The schematic's VGS-over-R reference starved at 1.5 V and -40 C
                                (ldo.rst, section 3.5), and its tail carried a tenth of the
                                model's current, which put the unity-gain frequency at
                                ss_cold_min, 50 uA off by up to 190 %. The circuit became a
                                beta multiplier and the model solves the same one. Ib1 agrees
                                within 2 % at every corner.
Buffer gate                     The model held the gate of MC and MC2 at AC ground and their
                                sources at 0.24 V. In the schematic the gate is the replica
                                node, about 250 kohm, and the sources sit at 0.17 V at tt_nom,
                                10 mA and 0.075 V at ss_cold_min, 10 mA. The replica MCB and RX
                                are now nodes and devices of the network. Tying that gate to
                                AC ground in ngspice at tt_nom, 10 mA, 33 pF moves the
                                unity-gain frequency from 20.9 MHz to 17.1 MHz at SENSE and
                                from 157 MHz to 184 MHz at the gate, onto the old model.
Copies at their drain voltage   The tail, the buffer sinks, MN2 and the boost mirrors were
                                taken at their unit ratios. HV devices in weak inversion carry
                                several times more at a high drain voltage than their diode, so
                                the tail at tt_nom, 10 mA was 73.0 uA in the model and 68.2 uA
                                in ngspice, and at 50 uA the boost drew 11 nA from the gate of
                                Mo in the model and 28 nA in the schematic (25 nA in the model
                                now). Every copy now takes its current
                                from its diode's VGS at its own drain voltage.
==============================  ===============================================================

With the beta multiplier in both but RX not yet sized from it, 8 of 100
points were outside 20 % at SENSE, all on the unity-gain frequency at 3 mA
and 10 mA (Welt 21 % to 30 % low). With RX sized as now and the model before
the buffer and copy mends, every SENSE point was inside (worst 18.9 % on the
unity-gain frequency and 11.0 % on the margin) and 20 of 100 gate points
were outside. After the mends the figures of section 2 hold.

Three differences remain that the model does not carry. The kit sets the
bulk resistance of an HV MOS as 0.002 ng/w, which does not shrink with the
finger count, so Mo drawn as one instance of 1400 fingers shows 6.4 pF of
drain capacitance at 1 kHz where its operating point gives 0.91 pF. The
same device split into 140 instances of 10 fingers behaves as the model
does, and the gate loop's margin then drops by about 10 degrees (35.4 to
25.8 degrees at tt_nom, 10 mA, 33 pF). Which of the two is physical will be
told by the extracted layout. The tables are built from a single 2 um
finger and hold no transcapacitances (welt_method.rst, section 8). These
figures come from ngspice runs made for the comparison, which are not kept
as tests.

4. What holds the comparison
============================

The tests of ``welt compare`` are in tests/test_compare.py. They cover a
point just past 20 % in each direction and one just inside, the worst point
with unequal deviations in both orders, and a missing, garbled, foreign or
stale report. They also cover a run log that disagrees with values.csv, a
missing or doubled grid point and the pending rows that open or do not open
the schematic points. The mends of section 3 are held by tests in
tests/test_loop.py (replica bias, copies at their drain voltage, the beta
multiplier) and by ngspice operating points of the schematic's buffer bias,
tail and sink currents in tests/test_operating_point.py.

The extracted comparison, which reads the figures of the laid-out
regulator, is not built, because the regulator has no layout yet. It stays
pending as ``welt:agreement:extracted``.
