.. ===========================================================================
.. welt_method.rst  Loop model of the DCF regulator and its studies
.. ===========================================================================

=======================================
Welt: loop model of the DCF regulator
=======================================

1. Design
=========

``welt.loop`` evaluates the regulator at every point of a grid of load
currents, load capacitances and corners, for many candidate designs at once.
At each point it solves the DC operating point from the device tables (see
welt_tables.rst), builds the small-signal network of the whole regulator and
finds the loop gain, the phase margin, the unity-gain frequency, PSRR and the
closed-loop poles from it. A large-signal estimate of the load ramp, the
headroom of every stack and the quiescent current complete the figures that
the optimiser will be held to. The model follows the direct current feedback
loop of "Adaptively-Biased Capacitor-Less CMOS Low Dropout Regulator with
Direct Current Feedback" (section II) with the additions of the design
review: current-buffer compensation, a feed-forward capacitor across the
upper divider resistor, a load-step path and a gate clamp.

The circuit, its grid and a starting design are described in
design/ldo/welt.toml. ``welt predict`` prints the figures of that design per
corner, marks every point that misses a limit and with ``--plot FOLDER``
draws phase margin and unity-gain frequency against load.
``welt study`` prints the studies of section 5, and ``welt bench`` times the
model (section 7). ``welt compare --schematic`` holds the model to the
schematic's loop bench (welt_agreement.rst), and ``welt bode`` plots both
loop gains at chosen grid points.

2. Circuit description
======================

2.1 Topology
------------

Every device is an HV device of the kit, so that any node may see the full
input range. The branches of the model are listed in the table below.

==========================  ==========================================================================
Branch                      Devices and connection
==========================  ==========================================================================
Power stage                 Mo and MS, PMOS fingers of 2.2 um by 0.5 um with shared gate and source
Sense voltage mirror        MV1 (diode, source at VOUT) and MV2 (source at the drain of MS)
Sense mirror                NMOS diode MN1 of ``sense_units`` units, copied into the tail, the
                            buffer sinks and MN2
Minimum bias                Beta multiplier of a unit NMOS diode against ``bias_ratio`` units over
                            an rhigh resistor, copied into the fixed parts of the tail and the
                            buffer sinks
Error amplifier             NMOS pair MA1 (FB) and MA2 (VREF), PMOS mirror load MA3 (diode) and MA4
                            of ``load_fingers`` pass fingers
Compensation                Cc from VOUT into the source of the common-gate buffer MC, whose drain
                            is the gate of Mo; MC2 loads the diode side symmetrically; their gate
                            is biased by the replica MCB of MC over the resistor RX, which
                            carries Ib1
Feedback                    rhigh divider from SENSE to FB, Cff across the upper resistor
Load-step path              ``dip_tail`` (drawn): CD from VOUT into the source of the common-gate
                            detector MDC, whose excess over its load is copied through MDD and MDO
                            past a bleeder into MDW and by MDT into the tail; ``dip_gate`` puts MDT
                            on the gate of Mo instead; ``boost`` is the starting design's Cb into
                            the PMOS diode MP1, copied by MP2 into MW1 and by MW2 onto the gate
Gate clamp                  ``clamp_stack`` PMOS diodes from VIN to the gate of Mo
==========================  ==========================================================================

The resistor RX under the replica is sized so that the buffer sources sit at
``buffer_source_v`` at tt_nom and no load, and the model follows them at
every other point. The start-up branch is not modelled. Its current once
released is counted in the quiescent current as ``startup_rest``.

2.2 Grid
--------

The grid of design/ldo/welt.toml is given in the table below. The corners are
those of the locked specification, and the points of every row that the model
predicts lie on it.

=========================  =================================================================
Axis                       Points
=========================  =================================================================
Load current               0, 50, 100, 200, 500 uA, 1, 2, 3, 5, 10 mA
Load capacitance           0, 10, 33, 100 pF
Corners                    tt_nom, ss_cold_min, ss_hot_min, ff_hot_max, ff_cold_max
Quiescent supply           1.5 V and 3.6 V at no load
Load ramp                  100 uA to 10 mA in 100 ns and back, at 0, 10, 33 and 100 pF
=========================  =================================================================

2.3 Starting design
-------------------

The starting design was chosen by hand calculation before any optimisation.
Its main choices and their reasons are listed in the table below. The
reasons are repeated beside the sizes in design/ldo/welt.toml. The figures
were printed by ``welt predict``.

=============================  ==================  ==============================================
Size                           Value               Reason
=============================  ==================  ==============================================
Mo, MS                         1400 and 8 fingers  3.08 mm, above the 1.8 mm that 10 mA needs at
                                                   ss, -40 C and 1.5 V. The gate then sits at
                                                   0.47 V (ss, -40 C) and 0.56 V (ss, 125 C) at
                                                   10 mA, so one VREF serves both ss corners.
                                                   N = 175.
MA3, MA4                       9 pass fingers      9/1400 of 10 mA is 64 uA, against 69 uA in
                                                   MA4 at 10 mA, so MA4 runs near the current
                                                   density of Mo.
MA1, MA2                       200/1 um            Weak inversion at light load, and the VREF
                                                   window of design review finding 5.
Tail, buffer sinks             10/8 and 4/8 of     Tail of 68 uA and buffer gm of 0.53 mS at
                               the sensed current  10 mA (tt).
Ib1 reference                  20/1 um against     Ib1 of 1.13 uA (tt), 0.51 uA to 2.60 uA over
                               eight units over    the corners. It runs at 1.5 V and -40 C,
                               18 um of rhigh      where VGS over R starves (ldo.rst,
                                                   section 3.5).
Fixed bias parts               Ib1 in the tail,    Keep the amplifier and the buffer alive at no
                               2 Ib1 per buffer    load.
Divider                        58.7 and 261.3 um   1.04 Mohm and 1.16 uA (tt). VREF 0.98 V sets
                                                   1.2 V and lies in the window 0.963 V to
                                                   1.052 V of both ss corners.
Cc, Cff                        3.04 pF, 0.34 pF    Inside the ranges of the plan. The zero of
                                                   Cff (2.46 MHz, tt) sits near the feedback-node
                                                   pole at 10 mA.
Boost                          gains 4 and 8,      Held near rest, see section 5.4.
                               idle 0.0003 Ib1
Clamp                          4 PMOS diodes       About 0.83 V each when the gate of Mo reaches
                               20/0.5 um           VIN - 3.3 V at 3.6 V.
=============================  ==================  ==============================================

3. Model
========

3.1 Operating point
-------------------

The operating point is solved per design, corner and load, with arrays of
shape (designs, loads). Ib1 is found by iterating the difference of the
VGS of the unit diode and of the wide side, whose source sits on the
resistor, over that resistor. Mo carries the load, the divider current and the sensed share, and
its VGS follows from the table at the present VIN, so the model holds Mo in
saturation or in triode as the corner demands (Mo is in triode at 10 mA at
ss_cold_min). The tail, the buffer sinks, MN2 and the boost mirrors copy
their diodes at their own drain voltages, which the pair, the buffer
replica and the gate of Mo set, so these are solved in turn. In weak
inversion an HV copy at a high drain voltage carries several times the
current of its diode, so the unit ratios (a tail of Ib1 plus
``tail_units/sense_units`` of the sensed current, a buffer of 2 Ib1 plus
``buffer_units/sense_units`` of it) are only the first estimate. The split of the tail between MA1 and MA2
is found from the copy ratio of MA3 and MA4 at their actual drain voltages,
which gives the systematic offset of the current feedback. Every device takes
its small-signal values from the tables at its own VDS and VSB.

A point outside a table, a pair that cannot balance or a pass device whose
leakage exceeds the current it must carry is marked invalid. Every figure of
an invalid point is NaN, and no exception is raised in the vectorised form.

The headroom of each stacked device is its VDS less VDSAT (the overdrive, at
least zero, plus four thermal voltages) less ``saturation_margin``. The VREF
window of a corner is the range of VREF over which the tail and MA2 both keep
that headroom.

3.2 Small-signal network
------------------------

Every device adds gm, gds, gmb, Cgs, Cgd (split between gate and drain),
Cgb and Cdb between its own nodes. The divider adds its resistors with half
of each resistor's capacitance at either end, and the MIM capacitors add
their area and fringe values per corner, measured by ``welt tables``
(passives.CORNER.json). Each node also has a conductance of 1e-12 S to
ground, so that a branch without current leaves the matrices solvable.

The loop is broken at SENSE, as the phase margin row asks, or at the joined
gates of Mo and MS (second review, case 1). The loop gain is found by Tian's
method from a voltage and a current injection at the break, so the loading of
both sides is kept. PSRR is the gain from VIN to VOUT of the closed loop at
100 kHz and 10 MHz. The DC loop gain is the loop gain at zero frequency.

3.3 Margins and closed-loop poles
---------------------------------

The loop gain is evaluated at 73 frequencies from 10 Hz to 10 GHz. Every
downward crossing of unity is found by interpolation, and the least margin
over all of them is kept. A loop with no crossing, a negative DC gain or a
non-finite sample has no margin (NaN). The closed-loop poles below 1 GHz are
the eigenvalues of the network with the loop closed. A point with a pole in
the right half plane has no margin either, because a loop gain can show a
positive margin for a loop that is unstable inside.

3.4 Paper's formulas
--------------------

The paper's dominant pole pa = 1/(Ca Ra), output pole po = 1/(Co Ro) and
unity-gain frequency b gmA1 gmo Ro / Ca are kept as named figures
(paper_pa_hz, paper_po_hz, paper_ugf_hz). With Cc in place they no longer
describe the loop. At tt_nom, 1 mA and 33 pF the paper's unity-gain frequency
is 51.2 MHz, while the full loop crosses at 3.1 MHz, close to b gmA1/(2 pi Cc)
of a current-buffer compensated stage.

3.5 Load ramp
-------------

The undershoot of the 100 ns ramp is estimated by integrating VOUT, the gate
of Mo and the nodes of the load-step path (section 3.7) with a linearly
implicit Euler step of 0.1 ns over 1 us. Mo is taken from the table over VSG and VSD. The
amplifier is a hyperbolic tangent of the feedback error that delivers at
most the tail current. Its slope is the pair's gm/ID at rest, lowered as the
tail grows by the inversion level of a slope factor of 1.3, because an added
tail widens the pair's input range. The tail follows the sensed current through the diode
of the sense mirror, whose current rises towards the sensed share of Mo with
the time constant of its gate node in weak inversion, C(SG)·nUT/I. The boost
output follows its input through the time constant of its mirror node in the
same way, and the clamp conducts through its diode curve. The estimate also
reports the largest gate drive of Mo (VIN less the gate voltage).

Until the step testbench existed, the tail followed the current of Mo
without delay. Against that testbench the estimate then read 23 % to 46 %
low (200.2 mV against 302.1 mV at tt_nom with 0 pF, 184.4 mV against
340.4 mV at ss_cold_min with 100 pF), because at 0.1 mA the sense mirror
carries about 0.6 uA into some 2 pF and needs tens of nanoseconds to follow
the ramp, while the gate of Mo must already move. With the lag of the sense
mirror the estimate of the starting design read 6 % to 31 % low at the ten
points of the step testbench (section 4). For the first revision with the
dip detector it read 6 % to 26 % low, and 7 % high at ff_cold_max with
100 pF. For the second revision it reads 22 % low to 13 % high at the 20
points of the step testbench (ldo.rst, section 5.5), and tests/test_ldo.py
holds it to the testbench at ff_cold_max with 100 pF within 25 % (158.8 mV
against 140.3 mV). The
estimate acts earlier and stronger than the testbench's path. In a scratch
comparison on the proposed netlist at tt_nom with 100 pF, the testbench's
path reached 90 uA about 4 ns after Welt's. The estimate also does not model
MA2 leaving saturation when the gate falls low at the ss corners.

The same integration runs the release, from the operating point at 10 mA
back to 0.1 mA, and reports the highest VOUT (``transient.release``). With
the gate held still it rises by the excess charge over the output
capacitance, which tests/test_bound.py holds to the hand figure within 2 %
(0.9498 mV against 0.9405 mV for a fall from 0.2 mA onto 100 nF).

The undershoot bound (``transient.bound``) adds to the ramp an ideal pull of
a given peak current out of the gate of Mo, switched on after a given delay
from the start of the ramp (or from a given fall of VOUT), and held. The
charge that the output node and the gate of Mo must exchange is the same as
in the estimate, and no path of that peak and delay can take more charge off
the gate before the lowest point of VOUT, so the result bounds from below
the undershoot of every such path on this design. ``welt study`` prints the
worst bound over the corners and load capacitances for peaks of 10 uA to
1 mA and delays of 0 ns to 5 ns, and the least peak that meets the
undershoot row at each delay. With a fall of 2 mV as the switch-on point it
is the yardstick deck's fixed law, and tests/test_bound.py holds Welt to
the table of ``make yardstick`` for the 35 uA law at tt_nom within 15 %.

The estimate sits above the small-signal model in the package.
``transient.evaluate`` adds its figures to those of ``loop.evaluate``, whose
module does not import the ramp, and leaves them undecided (NaN) when the
ramp is not asked for (``welt predict --no-step``).

3.6 Quiescent current
---------------------

The quiescent current is the current drawn from VIN at no load: the divider,
the sensed share, both mirror-load branches (which carry the tail and both
buffers), the reference branches of Ib1, the load-step path at rest, the
clamp and the start-up allowance. The model holds Ib1 independent of VIN, so the
quiescent current depends on VIN only through the drain voltages of the
copies and the clamp.

3.7 Load-step paths
-------------------

Each load-step path is a model of its own, chosen by ``load_step`` in
``[fixed]`` of welt.toml, and the sizes of the paths not chosen are set to
zero width. ``boost`` is the boost of the starting design. ``dip_tail`` is
the dip detector of ldo.rst, section 3.4, and ``dip_gate`` the same detector
with MDT on the gate of Mo instead of the tail. welt/paths.py solves the
detector at rest: MDS sinks its copy of the bias unit from DIPS, MDC passes
it at the buffer gate, MDL carries dip_load_ratio Ib1, MDD the rest, and MDO
its copy up to the limit of MDM. The bleeder, the reset device and the
keeper set DIPM, and MDT (or the gate device) copies MDW. The detector's
devices and CD enter the small-signal network like every other device, and
CIB holds the buffer gate.

Two figures describe a path at rest. ``path_rest_ua`` is its current from
VIN, held to 2 uA at the highest supply by the ``path_rest`` check. The net
current into the gate at no load, ``gate_current_na``, is what the path
draws from the gate less what MA4 returns of the current it draws from
DIODE (the boost's MWD), less the share of an added tail that MA4 does not
return, (1 − copy)/2 of it. The ``gate_current`` check holds it to 1 nA at
every corner. In the ramp, DIPS, DIPD and DIPM are states beside VOUT and the
gate, each with its table curve (MDC against its gate voltage, MDD and MDW
as diodes, MDO at the drain voltage of its cascode), and the added tail
enters the pair's hyperbolic tangent.

Two candidates of a second load-step path have no devices of their own in
the model. ``gate_cap_side`` is a MIM capacitor from VOUT to the gate of
Mo, which enters the network and the ramp as every other capacitor. The law
path stands for an output device driven by the fall of VOUT through a stage
of voltage gain ``law_gain`` and lag ``law_lag``. Its output rests on the
tail at a load-following current (``loop.law_rest``: a reference of
``law_ref_units`` sense units, held under ``law_clip_ratio`` Ib1, less an
offset and a fade, copied ``law_copy`` times, plus a fixed
``law_tail_ratio`` Ib1), or on the gate at ``law_gate_ratio`` Ib1 that a
matched source returns. In the ramp its current is the rest times
exp(law_gain · fall / nUT) with n = 1.3, up to ``law_limit``. In the network
it is a transconductance of rest · law_gain / nUT from VOUT to the tail or
the gate through a node of time constant ``law_lag``. The rest adds to the
tail in the operating point, and its reference, fade and a share
``law_supply_share`` of the rest add to the current from VIN.

The net gate current of a path is held at every load of the grid as well as
at no load (design review finding 27). ``gate_shift_mv`` is the largest
move of VOUT that it causes, the net current times the closed-loop
transimpedance from the gate to VOUT at DC, solved from the sense-break
network. The ``gate_shift`` check holds it to ``gate_shift_limit`` (1 mV, a
fifth of the load regulation row) at every corner. tests/test_paths.py holds
the transimpedance to 1/(gm·beta) of the pair at tt_nom with no load
(1.797e5 ohm against 1.773e5 ohm).

4. Starting design
==================

The worst point of every check over the grid is listed in the table below,
as printed by ``welt predict`` for the starting design. Each binding limit is
the locked specification's, and the headroom and gate voltage limits are the
project's.

=====================  ===========  ==========  ==========================  ===========
Check                  Limit        Worst       Where                       Misses
=====================  ===========  ==========  ==========================  ===========
phase_margin           >= 45 deg    45.2 deg    ff_hot_max, 50 uA, 100 pF   0 of 180
phase_margin_gate      >= 45 deg    29.9 deg    tt_nom, 10 mA, 33 pF        98 of 180
psrr_100k              >= 30 dB     27.3 dB     ff_cold_max, 50 uA, 100 pF  12 of 180
psrr_10m (stretch)     >= 30 dB     1.0 dB      ss_cold_min, 100 uA, 10 pF  179 of 180
quiescent_current      <= 30 uA     22.90 uA    ff_hot_max, 3.6 V           0 of 10
undershoot             <= 80 mV     387.0 mV    ff_hot_max, 100 pF          10 of 10
load_regulation        <= 5 mV      41.3 mV     ff_hot_max                  4 of 5
headroom               >= 0 V       -0.10 V     ss_cold_min, 10 mA          7 of 50
gate_voltage           <= 3.3 V     1.03 V      ss_cold_min, 100 pF         0 of 10
=====================  ===========  ==========  ==========================  ===========

The starting design meets the phase margin, quiescent current and gate
voltage checks at every point and misses the rest. The load regulation miss
comes from the no-load point. At ff_hot_max Mo needs only 0.12 V of VSG to
carry the divider current, so MA4, whose drain sits at the gate of Mo, is
pushed into triode, the pair unbalances and VOUT rises by 41.3 mV. At
ss_cold_min the check passes with 4.98 mV. The PSRR misses lie at 50 uA and
come from the boost, whose mirrors carry VIN ripple onto the gate of Mo at
their rest current (section 5.4). The headroom misses are the buffer sinks
at ss_cold_min from 1 mA up. There Ib1 is 0.51 uA, so RX sets the buffer
sources low, and at 10 mA the buffers' own VGS leaves 75 mV for the sinks.
The undershoot is 213 mV to 387 mV against 80 mV, because neither the tail
nor the boost can move the 5.7 pF gate of Mo in time (section 5.4). The
step testbench gives 260 mV to 467 mV (ldo.rst, section 5.5). At no
load, which the phase margin row does not cover, the margin with 100 pF is
16.3 degrees to 33.0 degrees at four corners, and the least closed-loop
damping ratio of the grid is 0.13 (ff_cold_max, no load, 100 pF).

These figures were printed by ``welt predict`` on 24 December 2026, after
the mends of the schematic comparison (welt_agreement.rst, section 3), and
the undershoot again after the lag of the sense mirror was added
(section 3.5).

The phase margin at SENSE and the unity-gain frequency of the starting
design are plotted against load in the figures below, one per corner, as
drawn by ``welt predict --plot doc/figures``.

.. image:: figures/loop_tt_nom.png
.. image:: figures/loop_ss_cold_min.png
.. image:: figures/loop_ss_hot_min.png
.. image:: figures/loop_ff_hot_max.png
.. image:: figures/loop_ff_cold_max.png

5. Study
========

The figures of sections 5.1 to 5.4 were printed by ``welt study`` for the
starting design, and those of the path table of section 5.6 for the revised
one. tests/test_study.py asserts each one. The yardstick and the scratch
attempts of section 5.6 name their own runs.

5.1 Miller against current buffer
---------------------------------

The two compensations are compared at tt_nom, 50 uA and 100 pF over a range
of Cc, with everything else as in the starting design. The table below gives
the phase margin at SENSE and PSRR at 100 kHz.

=======  ====================  ====================
Cc (pF)  Current buffer        Miller
=======  ====================  ====================
0.15     3.6 deg, 30.7 dB      0.5 deg, 30.3 dB
1.35     33.1 deg, 30.8 dB     24.9 deg, 24.5 dB
2.41     54.4 deg, 30.9 dB     39.5 deg, 20.6 dB
3.04     64.2 deg, 31.0 dB     46.2 deg, 18.9 dB
3.76     72.2 deg, 31.1 dB     52.3 deg, 17.2 dB
5.06     81.6 deg, 31.3 dB     60.2 deg, 14.8 dB
=======  ====================  ====================

No Miller capacitor meets 45 degrees and 30 dB together, since the
capacitor that brings the margin to 45 degrees (about 3 pF) ties the gate of
Mo to VOUT and leaves 19 dB. The current buffer keeps 30.7 dB to 31.3 dB at
every Cc and reaches 45 degrees below 2.4 pF. This repeats design review
finding 1 with the full model. The buffer's PSRR at this point is only
1 dB above the row, because of the boost's rest current (section 5.4).

5.2 Feedback-node pole and feed-forward zero
--------------------------------------------

At 10 mA the divider's source resistance and the pair's gate capacitance
place a pole inside the crossover. The table below gives that pole, the zero
of Cff and the least phase margin over the four load capacitances, without
Cff and with the Cff of the starting design (0.34 pF typical, 0.31 pF to
0.37 pF over the corners).

============  ==============  ====================  ===============  ==================
Corner        Pole, no Cff    Least margin, no Cff  Pole and zero    Least margin, Cff
============  ==============  ====================  ===============  ==================
tt_nom        1.92 MHz        20.4 deg              1.17, 2.46 MHz   83.4 deg
ss_cold_min   1.26 MHz        17.1 deg              0.75, 1.54 MHz   89.1 deg
ss_hot_min    1.96 MHz        25.5 deg              1.14, 2.25 MHz   87.3 deg
ff_hot_max    3.25 MHz        22.2 deg              2.06, 4.58 MHz   78.0 deg
ff_cold_max   2.08 MHz        15.9 deg              1.35, 3.13 MHz   76.4 deg
============  ==============  ====================  ===============  ==================

Without Cff no corner reaches 45 degrees at 10 mA, and with it every corner
does. Cff adds to the capacitance of the feedback node and lowers its pole,
and its zero lies about twice as high. Above the zero the feedback node is a
capacitive divider with a flat response, so the crossover at 8 MHz to
22 MHz sees no lag from it. This repeats design review finding 2.

5.3 Sizing at one point
-----------------------

A design sized at one point only takes the least Cc (in steps of 2 um of
side) that gives 45 degrees at tt_nom, 10 mA and 100 pF. That is 1.35 pF
(side 30 um), with 47.3 degrees there. Over the grid the same design has
21.3 degrees at ff_hot_max, 50 uA and 100 pF, and misses 45 degrees at 50 uA
and 100 pF in four corners of five. Only ss_cold_min keeps 48.2 degrees
there, so the test that it misses in every corner, written when the model
still held the bias copies at their unit ratios, is kept as a listed miss
(an expected failure in tests/test_study.py). The paper's argument that a loop stable at light
load is stable at heavy load says nothing about the reverse, and with Cc and
the feedback-node pole in the loop the light-load points are the critical
ones. Only the grid exposes them.

5.4 Boost at rest
-----------------

The boost is coupled from VOUT through Cb and mirrored from VIN, so it is a
second loop at rest and a path from VIN to the gate of Mo. The table below
gives its effect at tt_nom, 50 uA and 100 pF against its idle current, with
the undershoot at 100 pF.

==========  ==========  =================  =================  ==============  ============
Idle ratio  Idle (nA)   Margin at SENSE    Margin at gate     PSRR 100 kHz    Undershoot
==========  ==========  =================  =================  ==============  ============
0.0003      0.50        64.2 deg           51.9 deg           31.0 dB         288.8 mV
0.001       1.64        65.8 deg           50.7 deg           20.5 dB         277.8 mV
0.003       4.89        78.9 deg           45.3 deg           13.7 dB         260.9 mV
0.01        16.19       116.7 deg          36.8 deg           10.2 dB         239.0 mV
==========  ==========  =================  =================  ==============  ============

The idle current is that of MY0, a copy of the bias unit at the drain
voltage of MP1, so it is about 1.5 times the ratio times Ib1. MP2 and MW2
copy their diodes at high drain voltages too, and at 0.0003 the boost draws
25 nA from the gate of Mo at tt_nom instead of the 11 nA of the unit ratios.
From 1.6 nA of idle current the boost fails the PSRR row at this point, and
it never brings the undershoot near 80 mV. Its rising margin at SENSE is
hidden compensation through Cb, which the margin at the gate does not share.
The starting design therefore holds the boost near rest, and even so it
misses 30 dB at 50 uA in three corners (section 4), as the schematic does.
Design review finding 3 still stands, and a boost that does not couple VIN
into the gate of Mo is left to the work on the transient benches.

5.5 Margin at the gate
----------------------

Broken at the gates of Mo and MS, the loop has 29.9 degrees at tt_nom, 10 mA
and 33 pF, where the margin at SENSE is 106.5 degrees, and 98 of the 180 points
of the row miss 45 degrees. The inner loop through Cc and the buffer closes at
the gate and is invisible at SENSE, which is second review case 1. The
closed-loop damping ratio at that point is 0.25, with a natural frequency of
78 MHz, so the regulator rings there but is stable. The schematic's loop_gate
bench misses the same row at 31 of its 100 points (ldo.rst, section 5). With
the dip detector and CIB of the first revision, Welt gives 31.5 degrees at the
same point and misses at 88 of the 180 points, and the schematic at 25 of 100.

5.6 Load-step paths
-------------------

Ideal pull-down laws on the gate of Mo of the starting schematic show what a
path must do. ``make yardstick`` runs them on the step testbench at tt_nom
(benches/ldo/yardstick.sp). The fixed laws switch on at a dip of 2 mV, and
the exponential laws subtract their rest current so that they draw nothing
at rest. The table below gives the figures of its run at the commit that
added the deck, on the starting schematic.

=============================================  ================  =================
Law on the gate of Mo                          Undershoot, 0 pF  Undershoot, 100 pF
=============================================  ================  =================
none (starting schematic)                      302.1 mV          375.0 mV
35 uA above a 2 mV dip                         109.3 mV          77.1 mV
100 uA above a 2 mV dip                        26.2 mV           4.9 mV
2 uA at rest, exponential in the dip           120.2 mV          137.0 mV
6.6 uA at rest, exponential in the dip         86.4 mV           97.4 mV
2 uA at rest, gain of 3 ahead of the exponent  48.0 mV           51.1 mV
=============================================  ================  =================

Only a path of about 100 uA that acts within a few millivolts meets 80 mV at
both load capacitances. ``welt study`` scores the candidates below against
the starting design. The boost at its largest rest is the largest idle
ratio of 0.0003 to 0.03 (11 steps) at which the amplifier still balances at
every corner. Undershoot is the worst over the corners, PSRR the worst at
50 uA, the gate margin the least from 50 uA over the grid, and the net gate
current the largest at no load.

==========================  ===============  ============  ===========  ========  ========  ===========
Path                        Undershoot 0 pF  PSRR 100 kHz  Gate margin  Iq        Path at   Net gate
                            / 100 pF                                    ff_hot    rest      current
==========================  ===============  ============  ===========  ========  ========  ===========
starting boost              342.6 / 387.1    27.3 dB       29.8 deg     22.90 uA  0.006 uA  25.9 nA
boost at its largest rest   246.5 / 289.9    7.8 dB        24.9 deg     28.47 uA  0.348 uA  1343 nA
dip onto the gate           173.1 / 171.9    36.4 dB       31.5 deg     24.31 uA  1.506 uA  0.275 nA
dip onto the tail           172.9 / 171.1    36.6 dB       31.5 deg     24.31 uA  1.506 uA  0.012 nA
==========================  ===============  ============  ===========  ========  ========  ===========

Raising the boost's rest current costs PSRR and unbalances the amplifier
long before it helps the undershoot, which is design review finding 16. Both
dip detectors rest under the 2 uA share and keep the PSRR row. Onto the tail
the added current is common to both sides of the pair, so it puts almost no
net current into the gate. Onto the gate it pulls the gate directly at
every corner, and its 0.275 nA at rest comes from the bleeder's margin at
ff_hot_max. The tail was drawn.

The dip detector onto the tail is the only candidate that reached the
schematic. Before it, the scratch attempts below were run on the plan's step
testbench with the starting netlist and the boost replaced, at all five
corners with 0 pF and 100 pF. They are listed with their worst undershoot,
as the attempts behind the open undershoot row.

.. list-table::
   :header-rows: 1
   :widths: 45 15 40

   * - Attempt
     - Worst undershoot
     - Outcome
   * - common-gate detector with a current-source load, a PMOS switch and a tenfold NMOS mirror onto the gate
     - 352 mV
     - VOUT overshoots to 2.9 V during the ramp at tt_nom with 0 pF
   * - the same onto the tail
     - 396 mV
     - rings at about 30 ns with 100 pF
   * - dead-zone copy of MDD and a bleeder, onto the gate
     - 246 mV
     - relaxes and fires again about every 50 ns
   * - the same with a copy limit and a reset by DIPS
     - 361 mV
     - still relaxes at tt_nom with 100 pF
   * - the same onto the tail, the proposal of design_review.rst, section 3.1
     - 274 mV
     - the path acts 5 ns to 20 ns into the ramp
   * - the proposal with copies into both buffer sinks
     - 284 mV
     - 4 to 6 swings instead of 8 to 10
   * - the proposal with CD also onto DIPD
     - 359 mV
     - worse at every point run
   * - drawn, with the limit 160/4, the keeper MDP and CIB (ldo.rst, section 5.5)
     - 233 mV
     - the sign-off run

A dip of 80 mV forms at 0 pF within about 3 ns, because the output node
holds about 1.6 pF. A node that rests at a microampere and must move a
threshold's worth takes longer than that, so none of the attempts acts in
time at 0 pF. The undershoot row stays open with its best figure, 232.8 mV
at ss_hot_min with 0 pF.

5.7 No-load remedies
--------------------

The first revision missed load regulation at no load and held only 18 to
33 degrees at no load with 100 pF. ``welt study`` scores the remedies in the
table below on the whole grid, each set against the first revision, the last
being the drawn schematic of design/ldo/welt.toml. The figures are Welt's,
printed by ``welt study`` on the tables of ``make tables``, and are pinned by
tests/test_study.py. Load regulation is the worst over the corners, the
margins are the least from 50 uA and at no load over both load capacitances,
the quiescent current is at ff_hot_max and 3.6 V, PSRR the least at 100 kHz
from 50 uA, and the undershoot the worst of the ramp estimate at 0, 10, 33
and 100 pF.

=================================  ==========  ========  ========  ========  ========  ========  ========  ==========
Remedy                             Load reg.   Margin    Gate      At 0 A    Gate      Iq        PSRR      Undershoot
                                                         margin              at 0 A
=================================  ==========  ========  ========  ========  ========  ========  ========  ==========
first revision                     39.94 mV    45.8 deg  31.5 deg  16.9 deg  16.6 deg  24.31 uA  36.6 dB   181.6 mV
load sources                       21.95 mV    54.0 deg  31.1 deg  15.0 deg  14.7 deg  16.20 uA  34.7 dB   187.1 mV
minimum load                       9.55 mV     59.6 deg  31.5 deg  37.4 deg  34.9 deg  29.48 uA  35.4 dB   183.2 mV
sources, minimum load, light tail  4.06 mV     40.3 deg  21.0 deg  54.5 deg  53.1 deg  29.23 uA  33.6 dB   184.4 mV
the same with the inner loop       2.75 mV     48.7 deg  40.0 deg  54.4 deg  51.6 deg  29.51 uA  33.2 dB   223.5 mV
=================================  ==========  ========  ========  ========  ========  ========  ========  ==========

The load sources alone (0.9 of the buffer's fixed sink, with Ib1 from
``rppd``) halve the offset but leave the margin at no load, and the minimum
load of 8 Ib1 alone lifts the margin to about 37 degrees and leaves 9.6 mV.
Only the two together with the light fixed tail meet both, and the tail's
larger share of the sensed current and the stronger buffer then restore the
margins over the grid. The inner loop of the last row costs 39 mV of the
estimated undershoot, which the third revision takes up.

Welt's figures of the drawn schematic are set beside the testbenches in the
table below. The bench figures are from the sign-off run of ldo.rst,
section 5.2 (load regulation, from the dcload testbench), and from runs of
the loop and loop_gate testbenches of the same tree at 0 A.

============  =================  ==========================  ==========================
Corner        Load regulation    Margin at 0 A, 100 pF,      Margin at 0 A, 100 pF,
              Welt / bench       SENSE, Welt / bench         gate, Welt / bench
============  =================  ==========================  ==========================
tt_nom        1.15 / 1.47 mV     58.7 / 56.3 deg             54.8 / 57.4 deg
ss_cold_min   1.95 / 2.32 mV     63.6 / 60.9 deg             56.7 / 56.8 deg
ss_hot_min    2.75 / 3.01 mV     61.0 / 59.5 deg             56.5 / 58.8 deg
ff_hot_max    2.19 / 3.35 mV     54.4 / 53.9 deg             52.0 / 55.3 deg
ff_cold_max   0.91 / 1.23 mV     55.5 / 52.9 deg             51.6 / 55.1 deg
============  =================  ==========================  ==========================

The margins at no load agree within 7 %, and with 0 pF within 3 % (about
85 degrees at both probes). Welt gives 22 % to 35 % less load regulation than
the dcload testbench, so its figure is optimistic, and the test that holds it
to the testbench within 25 % at ff_hot_max is a listed miss
(tests/test_ldo.py). The load regulation figures of the bench at tt_nom,
ss_cold_min, ss_hot_min and ff_cold_max are from a run of the dcload
testbench on the same netlist before the operating-point change of the
loop testbenches, which dcload does not use.

The candidates that were run on scratch netlists of the schematic are listed
in the table below with their testbench figures, in the order they were
tried. "Sources" feed 0.9 of the fixed share of each side; each row keeps the
changes of the rows above it unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 34 44 22

   * - Candidate
     - Testbench figures
     - Outcome
   * - load sources on PB (PB devices at eight times their W/L) and a
       minimum load of 1.2 Ib1
     - load regulation 4.85 mV at ff_hot_max and 4.36 mV at ss_cold_min;
       quiescent current 29.3 uA at ff_hot_max and 3.6 V; with sources of
       0.9 of the share alone, 17.9 mV at ff_hot_max
     - the sources exceed the sinks at ss_cold_min, where MA3 turns off at
       0.9 of the share
   * - ``rppd`` for RB, sources, minimum load of 2 Ib1
     - load regulation 4.09 mV worst (ff_hot_max), 3.1 mV at the crossings;
       quiescent current 19.3 uA; margin at 0 A, 100 pF 15.5 to 27.5 deg
     - the margin at no load stays
   * - fixed tail 0.25 Ib1, minimum load of 8 Ib1
     - margin at 0 A, 100 pF 56 to 64 deg at SENSE and 61 to 66 deg at the
       gate; load regulation 4.21 mV; quiescent current 26.8 uA; PSRR at
       100 kHz, 50 uA fell to 24.9 dB to 29.6 dB
     - PSRR missed
   * - tail share 24/8 of the sensed current, mirror load 16 fingers
     - PSRR 30.7 dB at ss_hot_min, 50 uA, 100 pF; margin at 0 A 52 to
       56 deg; load regulation 2.86 mV
     - taken
   * - buffer share 16/8, mirror load 28 fingers, CX from GATE to BUF of
       30 um (the reviewed proposal), 20 um and 25 um
     - gate margin 44.0 deg worst at the sampled points with CX of 30 um,
       6 deg at ss_cold_min, 1 mA, 100 pF without CX (a run before the
       operating-point change of finding 34); load regulation 2.47 mV;
       quiescent current 27.4 uA; start-up peak 3.09 V (design_review.rst,
       finding 32)
     - start-up failed
   * - a capacitor of 82 um a side from PB to ground, with and without a
       comparator brake on GATE
     - no-load start-up peaks 1.20 V to 1.26 V; peaks at 10 mA 1.41 V to
       1.85 V, and 1.32 V to 1.46 V with the brake; PSRR at 100 kHz, 50 uA,
       ss_hot_min 8.6 dB to 11.8 dB in three runs with the capacitor and
       other tail and Cc sizes
     - rejected for PSRR, because every PB copy then follows the ripple
   * - Cc of 55 um to 60 um with the fixed tail at 0.5 Ib1 to Ib1
     - margin at 0 A, 100 pF 49 to 64 deg; gate margin under 45 deg at 26
       of 100 points with Cc of 60 um
     - the inner loop fails
   * - sources copied from a replica of MC and its fixed sink, PB devices
       at their first sizes, Cc of 45 um (the drawn schematic)
     - every figure of ldo.rst, section 5.2
     - drawn
   * - on the first revision alone: buffer share 8/8, mirror load 12
       fingers, CX of 20 um
     - gate margin 46.0 deg worst, none of 100 points under 45 deg; margin
       at 0 A, 100 pF 17.9 to 31.4 deg, and about 80 deg at ff_hot_max;
       load regulation 34.7 mV
     - not combined with the no-load remedy in this revision

The start-up attempts on the first revision, before the no-load remedy,
gave the peaks in the table below at the 20 points of the startup
testbench. None was drawn: the brake leaks 0.85 nA into GATE at
ff_hot_max, and the capacitor on PB that the best of them needs breaks PSRR
on the drawn schematic, as the table above shows.

=========================================  ======================  ======================
Attempt                                    Peak at no load         Peak at 10 mA
=========================================  ======================  ======================
first revision                             1.21 V to 1.64 V        1.28 V to 1.99 V
comparator brake on GATE                   1.21 V to 1.52 V        1.22 V to 1.43 V
capacitor of 3 pF from VIN to GATE         1.21 V to 1.35 V        1.35 V to 1.63 V
kick of PB at start-up                     1.25 V to 1.37 V        1.22 V to 1.43 V
dip detector held off while the bias       1.21 V to 1.64 V        1.28 V to 1.96 V
starts
brake and capacitor on PB                  1.21 V to 1.28 V        1.20 V to 1.28 V
=========================================  ======================  ======================

5.8 Second load-step path
-------------------------

The undershoot bound of section 3.5 is printed by ``welt study`` for the
design as described (the second revision). The table below gives the worst
bound over the five corners and the four load capacitances for each peak
current of the ideal pull and its delay from the start of the ramp, with the
corner and load capacitance of the worst point.

========  ==========================  ==========================  ==========================  ==========================
Peak      Delay 0 ns                  Delay 1 ns                  Delay 2 ns                  Delay 5 ns
========  ==========================  ==========================  ==========================  ==========================
10 uA     205.1 mV, ss_hot_min 10 pF  206.5 mV, ss_hot_min 10 pF  208.0 mV, ss_hot_min 10 pF  212.9 mV, ss_hot_min 10 pF
30 uA     168.3 mV, ss_hot_min 10 pF  172.6 mV, ss_hot_min 10 pF  177.6 mV, ss_hot_min 10 pF  198.1 mV, ff_hot_max 0 pF
100 uA    55.7 mV, ss_hot_min 0 pF    78.6 mV, ff_hot_max 0 pF    105.9 mV, ff_hot_max 0 pF   181.6 mV, ff_hot_max 0 pF
300 uA    3.8 mV, ss_hot_min 0 pF     25.0 mV, ff_hot_max 0 pF    59.5 mV, ff_hot_max 0 pF    167.1 mV, ff_hot_max 0 pF
1 mA      2.7 mV, ss_hot_min 0 pF     15.9 mV, ff_hot_max 0 pF    46.1 mV, ff_hot_max 0 pF    161.3 mV, ff_hot_max 0 pF
========  ==========================  ==========================  ==========================  ==========================

A path meets 80 mV only if it pulls at least 100 uA out of the gate of Mo
within 1 ns of the start of the ramp, or 300 uA within 2 ns. No pull that
starts 5 ns into the ramp meets it, however strong. Welt's ramp reads 22 %
low to 13 % high against the step testbench (ldo.rst, section 5.5), so the
delays are the bound's own and carry that error. The fixed laws of the
yardstick deck agree with the bound at tt_nom, as the next table shows. The
deck's figures are from ``make yardstick`` on the second revision
(tests/cases/yardstick/table.txt), and Welt's from ``welt study``.

============  ======================  ======================
Law           Welt, 0 / 100 pF        Yardstick, 0 / 100 pF
============  ======================  ======================
none          165.1 / 143.6 mV        195.8 / 170.6 mV
fixed_35u     113.6 / 91.4 mV         111.9 / 85.1 mV
fixed_100u    35.3 / 16.3 mV          20.4 / 7.3 mV
============  ======================  ======================

The plan names three kinds of path that act without a threshold. Each was
given a model in Welt (section 3.7) and scored on the bound and on the whole
loop grid together. The table below lists them as ``welt study`` prints
them, each set against the second revision. Undershoot and release peak are the
worst over the corners at 0, 10, 33 and 100 pF, PSRR the least at 100 kHz
and 50 uA, the margins the least from 50 uA at SENSE and at the gate, with
the path at rest and at ten times its rest, the ring decay the slowest time
constant of the closed loop's least damped pole, the quiescent current at
ff_hot_max and 3.6 V, the ratio the gain on an 80 mV dip over the gain at
rest at 125 C and 0.1 mA, held to the law's limit, and the shift the largest
move of VOUT by the path's net gate
current over the load sweep.

.. list-table::
   :header-rows: 1
   :widths: 20 16 18 6 6 7 7 6 6 5 5

   * - Path
     - Undershoot (mV)
     - Release peak (V)
     - PSRR (dB)
     - Margin (deg)
     - Gate (deg)
     - Gate, on (deg)
     - Ring (us)
     - Iq (uA)
     - Ratio
     - Shift (mV)
   * - second revision
     - 215 / 224 / 218 / 201
     - 1.493 / 1.461 / 1.426 / 1.391
     - 33.2
     - 48.7
     - 40.0
     - 40.0
     - 0.98
     - 29.51
     - --
     - 0.0002
   * - MIM 30 um, VOUT to gate
     - 203 / 213 / 213 / 202
     - 1.491 / 1.465 / 1.437 / 1.407
     - 20.2
     - 58.5
     - 54.7
     - 54.7
     - 26.93
     - 29.51
     - 1.00
     - 0.0002
   * - MIM 60 um, VOUT to gate
     - 190 / 201 / 209 / 209
     - 1.500 / 1.483 / 1.462 / 1.444
     - 10.2
     - 63.0
     - 73.4
     - 73.4
     - 26.93
     - 29.51
     - 1.00
     - 0.0002
   * - law on the tail, faded
     - 97 / 98 / 94 / 87
     - 1.493 / 1.461 / 1.426 / 1.390
     - 37.9
     - 1.9
     - 0.1
     - 2.0
     - 11.26
     - 29.88
     - 1.21
     - 0.0002
   * - law on the gate, 2 Ib1
     - 93 / 90 / 86 / 82
     - 1.474 / 1.441 / 1.413 / 1.378
     - 55.6
     - 55.5
     - 6.1
     - 0.3
     - 42.06
     - 32.60
     - 40.18
     - 0.0000
   * - law on the tail, coupled
     - 153 / 166 / 171 / 167
     - 1.493 / 1.461 / 1.426 / 1.391
     - 35.5
     - 48.9
     - 39.1
     - 12.2
     - 0.62
     - 29.46
     - 17.86
     - 0.0000

The law on the tail stands for the scratch path K1 below: 28 sense units
held under 1.8 Ib1, less 0.3 Ib1 and 3 units, copied 128 times, a gain of
0.8 and a lag of 2 ns, fitted to that path's rest of 68 uA at 0.1 mA and its
gain on an 80 mV dip (2.0 times its gain at rest in the scratch probe; the
law's 500 uA limit holds its ratio to 1.21 at the rest of the hottest
corner). The law on the gate rests at 2 Ib1 with a gain of 3 ahead of
its exponential, the yardstick's best law with a lag of 0.5 ns. Every
candidate that comes near 80 mV loses the loop. The MIM from VOUT to the
gate is linear, so it adds compensation at rest as much as on a dip
(finding 28), raises the gate margins and loses PSRR, because the gate then
follows VOUT instead of VIN at 100 kHz. The law on the tail helps mostly by
its rest: about 100 uA more tail at 50 uA to 200 uA of load raises the pair's
transconductance where the output pole is lowest, and the margins at
light load with 100 pF fall to a few degrees. With the law's gain near zero
the same rest alone leaves 2 to 28 degrees at those points. The law on the
gate has the ratio that finding 28 asks for, but its rest transconductance
of about 180 uS from VOUT to the gate is a second loop around Mo, and it
draws 2 Ib1 more than the quiescent budget leaves.

Scratch netlists of the same kinds were run on the testbenches of the
plan's sections, on copies of the schematic of the second revision. Their
figures are given in the table below. Undershoot and release peak are at
ss_hot_min for 0 / 10 / 33 / 100 pF, PSRR at ss_hot_min, 50 uA, 100 pF, and
the gate margin at ss_cold_min, 1 mA, 100 pF and at the light-load points
with 100 pF that the row holds.

.. list-table::
   :header-rows: 1
   :widths: 26 16 8 7 7 16 20

   * - Scratch path
     - Undershoot (mV)
     - Release, 0 pF (V)
     - PSRR (dB)
     - Iq, ff_hot_max (uA)
     - Gate margin (deg)
     - Outcome
   * - second revision, as drawn
     - 263 / 286 / 275 / 244
     - 1.431
     - 30.04
     - 27.78
     - 44.0; 50.8 at 50 uA
     - the reference of every row below
   * - A1, MIM 30 um from VOUT to GATE
     - 231 / 248 / 252 / 239
     - 1.436
     - 19.30
     - 27.78
     - 59.8
     - PSRR row lost
   * - A1, MIM 60 um from VOUT to GATE
     - 205 / 217 / 229 / 237
     - 1.461
     - 9.90
     - 27.78
     - 79.3
     - PSRR row lost; the ring at ss_cold_min, 50 uA, 33 pF slows from
       0.66 us to 2.00 us and the main loop at 10 mA crosses at 10.6 MHz
       instead of 27.7 MHz
   * - A2a, PMOS pair on BUF at a fixed 0.12 uA, mirrored four times onto
       GATE through a cascode, its twin onto DIODE
     - 264 / 286 / 275 / 245
     - 1.431
     - 31.23
     - 29.01
     - 43.8
     - no effect; gain on a dip 0.99 to 1.02 times the gain at rest
   * - A2b, second common gate on BUF, dead-zone mirror six times onto
       GATE, Cc 55 um
     - 264 / 285 / 276 / 247
     - 1.424
     - 24.67
     - 31.36
     - 47.9
     - no effect; over the quiescent budget, PSRR row lost
   * - A2c, PMOS pair on BUF at a load-following rest, dead-zone output on
       GATE
     - 268 / 291 / 279 / 247
     - 1.482
     - 29.22
     - 29.17
     - 42.2
     - regulation lost at 10 mA (1.297 V) by the pair's mismatch at 405 uA
       (finding 27)
   * - ideal rectified gain of 3 on MC's added current, a behavioural probe
     - 136 / 159 / 165 / 157
     - 1.431
     - --
     - --
     - --
     - the upper bound of a class-AB buffer on Cc; 181 mV at 10 pF with a
       lag of 1 ns
   * - VB, detector biased from SG and clipped by NB, PMOS gain stage MI,
       output MO onto TAIL
     - 142 / 157 / 155 / 149
     - 1.339
     - 35.85
     - 26.95
     - 24.9; 7.9 at 50 uA
     - margins lost at light load
   * - S6, VB with MI doubled and CD 55 um
     - 109 / 108 / 101 / 95
     - 1.318
     - 31.63
     - 27.00
     - 29.8
     - oscillates after the release at ff_hot_max, 0 pF
   * - F1, S6 with a fade of the rest above about 1 mA
     - 121 / 121 / 113 / 106
     - 1.414
     - 32.48
     - 27.03
     - 43.4; 10.8 at 50 uA, 17.0 at 100 uA, 23.3 at 200 uA (ss_hot_min)
     - margins lost at light load; dcload fails at ss_cold_min, 0 A
   * - K1, F1 with a clamp on PI and a smaller output
     - 109 / 109 / 106 / 103
     - 1.410
     - 32.69
     - 27.04
     - 43.4; 11.0 at 50 uA and 23.6 at 200 uA (ss_hot_min)
     - the best undershoot, under 80 mV at tt_nom, ss_cold_min and
       ff_cold_max (79.7 mV worst); margins lost at light load; a second DC
       solution at ss_cold_min, 0 A
   * - L1, K1 with about a quarter of its rest on TAIL
     - 169 to 194
     - --
     - --
     - --
     - 25.2 at 50 uA
     - margins still lost
   * - VC, VB with a cascoded NMOS on GATE resting at a few nA
     - 144 / 158 / -- / 150
     - --
     - --
     - --
     - --
     - no better than VB; the output starts from nanoamperes
   * - R1, F1 with a floor current into X and R2 of 9 um
     - 127 / 130 / 126 / 120
     - 1.412
     - 32.6 to 33.8; 29.56 at ss_cold_min
     - 28.95
     - 42.9; 8.1 at 50 uA (ss_hot_min)
     - dcload converges at every corner (4.88 mV worst); margins lost at
       light load, PSRR row lost at ss_cold_min
   * - h1, F1's reference and gain stage, MO's gate coupled from X through
       CC and held by a diode through RG
     - 165 / 151 / 128 / 110
     - 1.414
     - 30.25
     - 27.50
     - 43.3; 51.5 at 50 uA
     - VOUT rings up to 1.61 V at ff_hot_max, 0 pF, while the load still
       rises, which no row reads
   * - k4, h1 with RS under MO
     - 197 / 204 / 194 / 182
     - 1.414
     - 30.26
     - 27.50
     - 43.3; 51.5 at 50 uA
     - reviewed and drawn as ``ldo_fast``; its whole sign-off run lost the
       margins at no load (41.9 deg at SENSE, 39.0 deg at the gate,
       ff_cold_max, 100 pF), load regulation and the accuracy yield (DC
       testbenches that no longer converge), so it was not kept
       (design_review.rst, section 4.3)
   * - k4 after the review: a 1000 um ``rhigh`` from PR to VIN, a PMOS
       clamp of PI to VIN and two diodes under MXL, the dip detector kept
       beside it, MO's bias from 0.5/8 into 20 units of MBD
     - -- / 247 / -- / --
     - --
     - --
     - --
     - 52.6 at SENSE and 54.8 at the gate at no load (ff_cold_max,
       100 pF)
     - the margins at no load come back only as MO's rest falls, and the
       undershoot with them
   * - the same with MO's bias removed and RS of 200 um
     - 263 / 285 / 274 / 245
     - 1.414
     - 29.92
     - 28.13
     - 43.5 at 1 mA; 53.1 / 55.3 at no load
     - dcload and the accuracy testbench converge at every corner and over
       ten seeds, MI stays under 3.3 V; the undershoot is back at the
       second revision's, the start-up peak at no load rises to 2.33 V at
       ff_cold_max, 100 pF (1.61 V), and PSRR misses at ss_hot_min

The scratch runs bear out Welt's scores. A rest of tens of microamperes on
the tail at light load buys the undershoot and costs the light-load margin
with 100 pF, in the bench as in the model (VB to R1 and the faded law). An
output that rests at a fraction of a microampere keeps the loop, PSRR and
the quiescent current, but acts only once VOUT has fallen by about 120 mV,
about 5 ns into the ramp, where the bound leaves no peak current that meets
80 mV. The ratio of its gain on a dip to its gain at rest, 29 in the probe
of k4 and 96 of h1, is far above the 2.7 that finding 28 asks for, so the
ratio alone does not make a path fast enough. Without RS the output fires
hard enough to ring VOUT above 1.6 V at ff_hot_max, and with it the peak is
held near 90 uA. The coupled law of the last row of Welt's table stands for
k4: a fixed rest of 0.23 Ib1, a gain of 11 ahead of the exponential, a lag
of 3 ns and a limit of 90 uA, fitted to k4's step at ss_hot_min and
ff_hot_max. k4 was drawn because, at the points its scratch runs covered,
it was the only path found that lowered the undershoot without losing a row
that the second revision meets. The whole sign-off run and the review then
found the rows it loses at no load and in the DC testbenches, so the
committed schematic is the second revision. Against the step testbench of
the drawn k4, Welt's coupled law read 39 % low (ss_cold_min, 0 pF) to 26 %
high (ff_hot_max, 100 pF), outside the 25 % that the estimate keeps for the
second revision. ``welt compare --schematic`` on the sign-off run of the
drawn k4, with the coupled law in its description, found 3 of 100 points
outside 20 %: the unity-gain frequency read 20.3 % to 20.9 % low at
ff_cold_max, 50 uA, 0 to 33 pF, and the phase margin stayed within
17.5 %. The undershoot row stays missed, and is not named out of
reach: no recorded attempt was a path that the bound says should meet it,
since every path that reached 100 uA within a nanosecond did so through the
pair at light load, not on the gate.

6. Agreement
============

The figures of the model are held to a second simulation or a hand
calculation by the tests in the table below.

=========================  ==================================================================
Test file                  What is compared
=========================  ==================================================================
test_loop_spice.py         Loop gain at 100 kHz, 3 MHz and 30 MHz against an ngspice AC run
                           of the network that Welt writes (``loop.netlist``) at tt_nom,
                           1 mA, 33 pF, broken at SENSE and at the gate, within 0.5 % and
                           0.5 degrees, and PSRR at 100 kHz and 10 MHz and the DC loop
                           gain of the same network within 0.5 %. Doubling Cc, the load
                           capacitance or gm of MA1, halving Cc or moving Cc onto the gate
                           each fail the comparison.
test_transient.py          Undershoot against an ngspice transient of the same reduced
                           regulator with the kit's PMOS as Mo and the sense mirror and
                           the boost mirror as exponential diodes, within 10 % (259.1 mV
                           against 257.6 mV at 0 pF, 288.8 mV against 289.1 mV at
                           100 pF), and the fall with a frozen gate against the charge
                           deficit of the ramp, within 2 %
test_bound.py              The undershoot bound with the yardstick's 35 uA law against the
                           table of ``make yardstick`` at tt_nom, within 15 % (113.6 mV
                           against 111.9 mV at 0 pF, 91.4 mV against 85.1 mV at 100 pF);
                           the release with a frozen gate against the excess charge,
                           within 2 %; the MIM from VOUT to the gate trading PSRR for
                           undershoot, as its scratch testbench runs did
test_ldo.py                Undershoot of the dip detector against the step testbench on
                           the schematic at ff_cold_max with 100 pF, within 25 %
                           (158.8 mV against 140.3 mV); the margin at 0 A with 100 pF
                           against the loop testbench at tt_nom and ff_cold_max, within
                           20 %
test_paths.py              Rest current of the dip detector at ff_hot_max and 3.6 V
                           against the hand figure 0.69 Ib1, within 25 % (1.51 uA against
                           1.79 uA); the net gate current of a path without its bleeder
                           against the share of its tail that MA4 does not return, and
                           the 1 nA check missed by that path
test_operating_point.py    Gate of Mo, offset, VOUT and the split of the pair against an
                           ngspice operating point of Mo, MS, the pair, its mirror load and
                           the divider drawn from the kit's devices, with the tail and the
                           buffer currents as sources at Welt's values, at tt_nom and
                           ff_hot_max with 0, 1 mA and 10 mA. The gate agrees within
                           3 mV and the offset within 0.02 mV, except at ff_hot_max with no
                           load (31.8 mV against 28.9 mV), where MA4 sits between two VDS
                           points of the table.
test_loop.py               Tian's loop gain of hand-solved one-pole, bilateral and two-stage
                           networks, margins of an analytic two-pole loop, damping of a
                           known pole pair, the paper's formulas, the feedback-node pole
                           and zero, Ib1, the quiescent current by KCL and the headroom of
                           two devices, the minimum load, the replica of the load sources
                           and the balance of the mirror nodes, each recomputed in the test
test_predict.py            Every check just past and just inside its limit, the worst point
                           in both orders, missing tables, garbled descriptions, points
                           outside the tables marked and not raised
=========================  ==================================================================

The ngspice comparison above checks the solution of Welt's own network. The
network itself is held to the schematic by ``welt compare --schematic`` over
the whole phase margin grid (welt_agreement.rst), by the operating points of
the buffer bias, tail and sinks against ngspice on the schematic
(test_operating_point.py), and by the quiescent current and load regulation
against the iq and dcload benches (test_ldo.py).

7. Benchmark
============

The figures below were taken on the starting design with the boost, before
the dip detector, whose ramp integrates five nodes instead of three. They
were not measured again for this revision.

``welt bench`` times the model on one design and on 1,000 designs scattered
within 20 % of the starting design (seed 1, lengths kept on the tables). Of
the 1,000, 943 are valid at every grid point. The machine offers 8 cores to
the process, and CI gives it 2. The AC figures of a batch are spread over
forked workers, and the load ramp runs in one process in every case. The
wall-clock times of the three runs are given in the table below.

=========================================  ======  ===========  ===========  ============
Command                                    Cores   One design   AC, 1,000    Ramp, 1,000
=========================================  ======  ===========  ===========  ============
``welt bench --workers 1``                 8       3.3 s        315.6 s      52.9 s
``welt bench --workers 8``                 8       2.8 s        46.3 s       62.3 s
``taskset -c 0,1 welt bench --workers 2``  2       2.5 s        141.8 s      45.9 s
=========================================  ======  ===========  ===========  ============

These runs were made at commit df5115e, before the beta multiplier, the
buffer replica and the copies at their own drain voltages were added to the
model. With them the model has two more nodes, and ``loop.evaluate`` of 200
designs with one worker went from 89 s to 119 s. The ramp has since gained
the state of the sense mirror (section 3.5). The benchmark has not been
repeated since.

One design takes 0.8 s to 1.2 s for its AC figures and 1.7 s to 2.1 s for
the ramp, most of which is the fixed cost of 10,000 time steps. In a batch
the AC figures cost 46 ms a design on 8 cores, about 0.23 ms per grid point,
and the ramp 46 ms to 62 ms. Repeated runs on this machine differed by up to
15 %. The plan expected well under a millisecond
per candidate for the whole grid, so the model is about a hundred times
slower than planned. Each grid point solves the network at 73 frequencies
for two loop breaks and finds its closed-loop poles. A population of 50 over
100 generations would take about 9 minutes on 8 cores.

8. Open items
=============

The items below are known shortcomings of the starting design or of the
model, and none is waived.

- The starting design misses the undershoot, load regulation, 100 kHz PSRR
  and gate margin checks (section 4). With the dip detector the model and
  the schematic meet the PSRR row and still miss the others (ldo.rst,
  section 5). Sizing them is the optimiser's work, and the undershoot and the
  no-load bias need circuit changes first. These misses are carried by the
  rows ``ldo:spec:undershoot*``, ``ldo:spec:load_regulation*``,
  ``ldo:spec:phase_margin_gate*`` and ``welt:optimiser`` of signoff/pending.
- The ramp estimate of the dip detector acts earlier and stronger than the
  schematic's path (section 3.5). The gate margin while a path conducts is
  scored only for the law path, with its rest held at ten times its value
  (section 5.8); for the dip detector there is none (design review finding
  22, carried by ``ldo:spec:phase_margin_gate*``).
- The law path's gain, lag and limit are fitted to scratch testbench runs
  and not derived from device sizes, and against the drawn ``ldo_fast``
  its undershoot read 39 % low to 26 % high (section 5.8). The undershoot
  bound and the candidates are set against the second revision.
- The buffer sinks lose their headroom at ss_cold_min from 1 mA up
  (section 4), a check of the project's that no row of the specification
  holds.
- The starting design also misses the 10 MHz PSRR stretch row (1.0 dB
  against 30 dB). Stretch rows have no entry in signoff/pending.
- The ramp estimate takes the sense mirror in weak inversion and the voltage
  mirror and the feedback node as instant, and reads 6 % to 31 % low against
  the step testbench.
- The start-up branch is not modelled, and Ib1 has no supply dependence.
- The tables hold a single 2 um finger, so for the 20 um fingers of the pair,
  the mirrors and the buffers they give gm/ID 4 % to 10 % high and Cgb and
  Cgd 20 % to 46 % high, and Cdb is 60 % to 95 % high for every multi-finger
  device. The tables hold no transcapacitances, which costs about
  9 degrees at the gate with 0 pF. These numbers come from a comparison with
  the device values of ngspice at tt_nom, 10 mA, made for the schematic
  comparison and not kept as a test.
- MY0 and MWD are drawn 50 um and 1.56 um long, and the model takes them as
  devices of the same W/L at the bias length, because the tables end at
  5 um.

The last four are simplifications of the model, not unmet figures, and no
row of signoff/pending names them.
