.. ===========================================================================
.. ldo.rst  Datasheet of the 1.2 V capacitor-less regulator
.. ===========================================================================

=============================
1.2 V capacitor-less LDO
=============================

1. Design
=========

The cell ``ldo`` is a low-dropout regulator on IHP SG13G2 that supplies the
charge-pump PLL with 1.2 V from the pad supply. It has no output capacitor.
Its loop is the direct current feedback (DCF) loop of "Adaptively-Biased
Capacitor-Less CMOS Low Dropout Regulator with Direct Current Feedback"
(section II). A sense device carries a fixed fraction of the pass current, and
a mirror of that current biases the error amplifier, so the amplifier bias,
the loop bandwidth and the output pole all move with the load.

The regulator is drawn in xschem with the sizes of Welt's hand-calculated
starting design, and its schematic is benched over the corners of the locked
specification in signoff/ldo.limits.toml (section 5). Only its power stage,
the cell ``ldo_pass``, is laid out so far.

2. Ports
========

The ports of ``ldo`` are listed in the table below. The block has no enable
and no bias input, and it makes its own minimum bias from VIN.

=====  =========  ============================================================
Port   Direction  Function
=====  =========  ============================================================
VIN    supply     Input supply (``{vdd}`` in every testbench).
VOUT   output     Regulated 1.2 V, sources the load current.
SENSE  input      Top of the feedback divider. It is tied to VOUT at the level
                  above, at the load, and lets a testbench open the loop.
VREF   input      Reference from the PLL's bias block, one fixed value chosen
                  by Welt. That block must be supplied from VIN, and VREF must
                  be valid while VOUT is still 0 V.
VSS    ground     Substrate and return.
=====  =========  ============================================================

3. Structure
============

The schematic is split into the cells listed in the table below. The sizes
of every device are written by ``welt apply`` from design/ldo/welt.toml
through design/ldo/instances.toml, which also holds the sizes that are fixed
by hand. Every device is an HV device of the kit, an ``rhigh`` resistor or a
``cap_cmim`` capacitor.

=============  ================================================================
Cell           Contents
=============  ================================================================
ldo            ``ldo_core`` and ``ldo_pass``
ldo_core       the cells below, joined at GATE, DIODE, SG, NB, IB and FB
ldo_pass       Mo (M1) and MS (M2)
ldo_amp        pair MA1/MA2, mirror load MA3/MA4, tail MT and MT0, sense
               mirror MN1/MN2, voltage mirror MV1/MV2
ldo_buffer     Cc (CC), buffers MC and MC2, their sinks MQ, MQ2, MQ0 and MQ02,
               gate bias MCB on RX
ldo_boost      Cb (CB), MP1, MP2, MW1, MW2, rest-current devices MY0 and MWD
ldo_clamp      four PMOS diodes MK1 to MK4 from VIN to GATE
ldo_bias       Ib1 reference MB1 to MB5 with RB, start-up MSU1 to MSU3
ldo_divider    RT and RBOT with CFF across RT
=============  ================================================================

3.1 Power stage
---------------

The pass device Mo is an array of ``sg13_hv_pmos`` fingers. The sense device
MS is made of the same fingers, shares the gate and source of Mo and is placed
in common centroid inside the Mo array. In ``ldo_pass`` Mo has 1400 fingers of
2.2 um at L 0.5 um and MS has 8, which sets the sense ratio N to 175. A
symmetrically-matched voltage mirror holds the drain of MS at the potential of
VOUT. MS then carries Io/N in triode as well as in saturation, which matters in
dropout at the bottom of the input range.

3.2 Error amplifier with current feedback
-----------------------------------------

The error amplifier is an ``sg13_hv_nmos`` pair MA1/MA2 with an
``sg13_hv_pmos`` mirror load MA3/MA4, and its input common mode is VREF. The
sense mirror copies the sensed current with ratio 2P into the tail MS5, which
sinks Ib1 + (2P/N)·Io. MA3 is drawn from the Mo finger and carries (P/N)·Io at
balance at the current density of Mo. The amplifier output then rests at the
gate voltage Mo needs for the present load, which is the source of the load
regulation of the DCF loop. Welt chooses Mo, the pair and VREF together, with
one VREF for every corner, because the headroom must hold at both ss corners
at the bottom of the input range.

3.3 Current-buffer compensation
-------------------------------

A MIM capacitor Cc feeds VOUT into a common-gate buffer at the high-impedance
node of the amplifier. The buffer is biased by a fixed current plus a share of
the sensed current, so its transconductance follows the load. The sense
mirror ratio therefore sets both the amplifier bias and the strength of the
compensation. A second buffer MC2 draws the same current from the diode side
of the mirror load, so the pair stays balanced. The gates of both buffers are
biased by MCB, a copy of MC at its no-load current density, standing on RX,
which carries Ib1. RX is sized for 0.24 V at the buffer sources at tt_nom.
A feed-forward MIM capacitor across the upper divider resistor cancels the
pole of the feedback node.

3.4 Boost
---------

A boost coupled from VOUT adds pull-down current on the gate of Mo while VOUT
falls, and idles near zero otherwise. It only pulls the gate down, so it cannot
turn Mo off when VOUT rises. The boost is a second feedback path and is part
of the loop model. Its rest current of about 1 nA is set by MY0, a
0.3 um wide and 50 um long device on the bias gate, and MWD draws the matching
current from the diode side of the mirror load.

3.5 Minimum bias and start-up
-----------------------------

Ib1 is a small bias current made inside the block from VIN. It keeps the
amplifier running when the load, and with it the sensed current, is zero. It
comes from a beta multiplier: the diode MB1 and eight units of it in MB2,
with RB in the source of MB2, so Ib1 = (VGS(MB1) - VGS(MB2))/R(RB), about
1.1 uA at tt_nom. A reference of VGS over R, with its follower stacked on the
diode, needs two gate voltages plus a drain margin and starves at 1.5 V at ss,
-40 C, where the tail then carried a tenth of its current (ngspice operating
point of the first drawing, 24 December 2026). The beta multiplier
needs one gate voltage. Its current rises with temperature, from 0.5 uA at
ss_cold_min to 2.6 uA at ff_hot_max, which the quiescent budget holds.

Because the circuit can rest with every current at zero, a start-up branch
starts the bias and releases itself once the loop runs. MSU1, a long PMOS on
the bias gate, lifts SU while NB is low, and MSU3 then pushes current from PB
into NB. Once NB rises, MSU2 pulls SU low. The branch draws 0.2 uA to 0.3 uA
at 3.6 V once released. It starts only the regulator's own bias and cannot
raise VOUT while VREF is missing.

3.6 Divider
-----------

The feedback divider is made of ``rhigh`` resistors between SENSE and the
amplifier input and draws at most 2 uA. Note that ``rhigh`` has a strong
negative temperature coefficient.

3.7 Voltage limits
------------------

Every device is held to \|VGS\| and \|VGD\| of at most 3.3 V and \|VDS\| of
at most 3.6 V at all times and at every temperature. The gate limit is the
rating of the HV devices in the SG13G2 Process Specification (sections 2.4 and
2.5), which is stated at 27 C for L of at least 0.6 um (NMOS) and 0.5 um
(PMOS). At the top of the input range the gate drive of Mo is clamped at
VIN - 3.3 V, including while the boost pulls. The safe-operating-area cards of
the device models are not used. They lie below the ratings of the process
specification, and no design can meet them, because the drain of Mo sits
VIN - VOUT from its well, more than the 1.6 V the cards allow to bulk at the
top of the input range.

4. Rules of the second review
=============================

The rules below answer the second review (design_review.rst, section 2). Of
them only the gate probe of section 4.1 is built and run so far (section 5).
The others are added with the transient testbenches.

4.1 Stability of the inner loops
--------------------------------

Breaking the loop at SENSE leaves the compensation path and the boost closed
through the gate of Mo, and an unstable inner loop does not show in that
margin. The loop testbench therefore gets a second probe, which ties SENSE to
VOUT and breaks the loop at the joined gates of Mo and MS, where the main
loop, the current feedback, the compensation path and the boost all meet. It
runs over the locked grid of the phase margin row and is held to the same
minimum by the project row ``phase_margin_gate``. Its testbench loop_gate
instantiates ``ldo_open``, a netlist that the Makefile makes from that of
``ldo`` by giving the gates of Mo and MS a port of their own (PASS) apart
from the amplifier output (GATE), so the regulator under test is the drawn
one. A transient testbench also applies small load steps at every point
of that grid, and a run fails when the ringing of VOUT does not decay. The
steps also reach local loops that do not pass through the gate, such as the
one inside the voltage mirror.

4.2 Start-up peak
-----------------

The startup testbench prints the peak of VOUT, and a project row holds it to
at most 1.32 V in every start-up run. This is 10 % above 1.2 V and stays under
the 1.65 V gate rating at 125 C of the LV devices of the PLL (SG13G2 Process
Specification, sections 2.1 and 2.2). The planned structure can overshoot,
because the gate of Mo is held low while VOUT is below target, and at light
load only Ib1 lifts it again. A fast turn-off of Mo at start-up is to be
designed to meet the limit.

4.3 Voltage limits under test
-----------------------------

``make test`` runs the soa testbench at ff_hot_max and ff_cold_max with 0 pF
and 100 pF of load capacitance, in DC over the load sweep and in the step and
start-up transients. It fails when any device exceeds a limit of section 3.7.
Row ``welt:soa`` holds the result.

4.4 Reference at start-up
-------------------------

VREF must come from a block supplied from VIN and be valid while VOUT is
still 0 V. A PLL bias block supplied from VOUT would hold VREF, and with it
the target, at 0 V, and the regulator would not start. The startup testbench
adds a case in which VREF rises after VIN. It fails when VOUT does not settle
at 1.2 V once VREF has risen, and the peak limit of section 4.2 applies to it
as well.

5. Schematic results
====================

5.1 Testbenches
---------------

The testbenches of the small-signal and DC rows are listed in the table
below. Each instantiates the cell by name and drives VIN to ``{vdd}``, VREF
from an ideal 0.98 V source and the load from an ideal current source, with
SENSE tied to VOUT except where the loop is opened there. How each finds its
operating point is described after the table. The CPU time is that of one
ngspice run, measured with ``/usr/bin/time`` on the run folders of the
``signoff sim`` runs of 24 December 2026 listed below, at tt_nom, three runs
each.

=========  ===========================================  =================================  ===========
Bench      Analysis                                     Figures                            CPU per run
=========  ===========================================  =================================  ===========
loop       operating point, two AC sweeps of 1 Hz to    pm_deg, ugf_hz, gain_db            1.2 s
           1 GHz at 40 points a decade, Tian's probe
           between VOUT and SENSE
loop_gate  as loop, probe between GATE and PASS of      pm_deg, ugf_hz, gain_db            1.3 s to 1.8 s
           ``ldo_open``
psrr       AC of 1 kHz to 100 MHz at 20 points a        psrr_100k_db, psrr_10m_db          0.9 s to 1.8 s
           decade from VIN
iq         DC path of VIN from 3.6 V to the supply in   iq_ua, vout_v                      0.3 s (1.5 V) to
           40 steps at no load                                                             1.2 s (3.6 V)
dcload     DC path of VIN from 3.6 V to the supply at   load_reg_mv                        1.0 s to 1.3 s
           10 mA, then the load from 10 mA to 0 in
           50 uA
dcline     DC sweep of VIN, 3.6 V to 1.5 V in 10 mV,    line_reg_mv_per_v                  0.9 s to 1.2 s
           at 10 mA
accuracy   DC path of VIN from 3.6 V to 1.5 V in 40     in_window, vout_v                  0.5 s to 0.6 s
           steps at 10 mA, one mismatch sample a run
=========  ===========================================  =================================  ===========

No testbench of the regulator sets a node set, and each prints its figures
only when its operating point regulates, with VOUT within 0.1 V of 1.2 V, so
that a run on any other solution fails. At -40 C and 1.5 V the boost input
and the clamp stack run at nanoamperes and below, and from a cold start
Newton, gmin stepping and source stepping can all fail. ngspice then runs a
transient of 10 us and reports its end as the operating point, although that
end need not be a DC solution. At ss_cold_min with no load it gave 21.5 uA
of quiescent current, and a transient started from it returned to the
converged 4.68 uA within 10 us. The node set of VOUT at 1.2 V that the decks
carried before made every stage fail on the accuracy sample of seed 151 at
ss_cold_min, and 7 of the 80 accuracy samples at the two cold corners (40 at
each) reached their point only through that fallback.

The iq, accuracy, dcload and dcline testbenches therefore reach their point
along a DC path that starts at 3.6 V, where Newton converges at every corner,
and walk VIN down to the supply, each point starting from the one before. At
3.6 V the models also solve with VOUT above VIN, a state that no power-up
reaches, and a path that starts there carries it down (ss_hot_min, seed 191,
10 mA: VOUT 1.97 V at VIN 1.5 V, after VIN sank 105 mA at 3.6 V). The iq and
accuracy testbenches then drop the path and solve their point afresh at the
supply, where a direct solution converged in every sample at tt_nom and at
the hot corners. The AC testbenches solve their operating point directly.
Every testbench of the regulator allows 1000 Newton steps for the operating
point and 200 for each gmin step (``itl1``, ``itl2``), more than the defaults,
which fail at ff and 1.5 V and at -40 C.

The method was run in a copy of the working tree with ``signoff sim`` on
24 December 2026. All 1,500 accuracy samples (300 at each corner) gave a value
without the transient fallback, and all lay in the window, two of them (seed
191 at ss_hot_min and seed 240 at ff_hot_max) after the afresh solution. The
iq, dcload and dcline testbenches at the five corners and at 300 mismatch
samples at tt_nom, and the AC testbenches over the whole grid, ran without
the fallback too. Against the former node set at the five corners, the iq
figures are equal to the printed digits, the load regulation moved by at most
19 uV, the line regulation by at most 0.003 mV/V, the phase margins by at
most 0.09 degrees and the PSRR by at most 0.03 dB, all within the solver's
tolerance. Of the 40 accuracy samples of each corner, VOUT moved by at most
0.15 mV, except at the 7 cold samples that the former decks reached through
the fallback, where it moved by up to 1.2 mV (ff_cold_max, seed 4). There the new values agree with a power-up transient
within 15 uV. tests/test_ldo.py runs the samples of tests/cases/accuracy
(seeds 151, 191 and 240) through the project's own bench harness with the
kit's mismatch libraries, and holds each to the window and to the end of a
power-up transient (tests/cases/accuracy/settle.sp) within 0.2 mV.

The operating points cost CPU time. Without the node set most AC runs reach
their point through dynamic gmin stepping, and a run takes 1 s to 2 s where
it took 0.2 s to 0.4 s.

The power stage's pass_ratio testbench keeps its node set, because its gate
servo leaves one solution and, without the node set, ngspice found no
operating point at all, its transient fallback included, at ss_cold_min and
ss_hot_min and in 26 of 300 mismatch samples at tt_nom.

The phase margin is the smaller of those at the first and the last downward
crossing of 0 dB, and the unity-gain frequency is the last crossing. A run
with no crossing fails its measure and with it the run. The line regulation
is the whole spread of VOUT over the sweep divided by 2.1 V.

5.2 Results
-----------

The whole ``signoff run signoff/ldo.toml`` of 24 December 2026, on two cores
(``taskset -c 6,7``) with the working tree that became the commit of the
schematic, judged the schematic of ``ldo`` and ``ldo_open`` together with
the layout of ``ldo_pass``. The worst figure of every row it measured is
given in the table below. Each row was judged at every corner of the
specification, and the ``where`` column names the corner and grid point of
the worst figure.

=================  ==========  =============  ==================================  ==========
Row                Limit       Worst          Where                               Status
=================  ==========  =============  ==================================  ==========
phase_margin       >= 45 deg   48.4 deg       ff_hot_max, 50 uA, 100 pF           met
phase_margin_gate  >= 45 deg   34.2 deg       ss_cold_min, 1 mA, 100 pF           missed,
                                                                                  31 of 100
quiescent_current  <= 30 uA    23.4 uA        ff_hot_max, 3.6 V                   met
load_regulation    <= 5 mV     40.4 mV        ff_hot_max                          missed,
                                                                                  3 of 5
psrr_100k          >= 30 dB    25.9 dB        ff_hot_max, 50 uA, 100 pF           missed,
                                                                                  6 of 30
accuracy_yield     >= 0.95     1.0            every corner, 40 samples            met
psrr_10m           >= 30 dB    3.0 dB         ss_cold_min, 50 uA, 0 pF            stretch,
                                                                                  missed
line_regulation    <= 1 mV/V   0.33 mV/V      ss_hot_min                          stretch,
                                                                                  met
=================  ==========  =============  ==================================  ==========

The load regulation misses at no load. At ff_hot_max Mo carries only the
divider current with 0.12 V of VSG, so MA4, whose drain is the gate of Mo,
leaves saturation and the current feedback no longer balances the pair. The
figure is 4.95 mV at ss_cold_min, 4.99 mV at ff_cold_max, 7.6 mV at tt_nom
and 16.1 mV at ss_hot_min. The PSRR misses all lie at 50 uA. The boost
rests at 0.6 nA to 1.7 nA, and its mirrors carry VIN ripple onto the gate of
Mo. With MY0 made a hundred times longer, so that the boost has no rest
current, the same bench gives 35.4 dB at tt_nom and 38.6 dB at ff_hot_max
(scratch runs of the same netlist, not kept). The gate margin misses at
33 pF and 100 pF at every corner, mostly from 1 mA up, and once at 10 pF
(tt_nom, 10 mA, 44.9 degrees). Welt's model misses there too
(welt_method.rst, section 5.5). Over 40 mismatch samples VOUT stays within
1.192 V to 1.213 V at every corner, against the window of 1.176 V to
1.224 V. The transient rows (undershoot, settling, start-up, overshoot) and
the voltage rows are not built yet.

The run took 1 min 47 s of wall time and 3 min 8 s of CPU time, of which the
spec check took 106 s of wall time for about 460 ngspice runs. DRC, LVS and
extraction of ``ldo_pass`` took 15 s, 2 s and 9 s. The whole of .ci/run on
a clean clone of commit 3b7a6ba, which builds the device tables, runs the
tests and this sign-off, took 7 min 56 s on two cores. With the operating
points of section 5.1, .ci/run on a clean clone of commit 81595c2 took
12 min 46 s on two cores (``taskset -c 0,1``, empty HOME), and its spec check
took 258 s. Every figure of the table above was the same to the digits shown
except the load regulation, 40.349 mV against 40.356 mV, which now rounds to
40.3 mV.
The CI budget is 60 minutes, so the transient and extracted runs to come have
room.

5.3 Loop gain
-------------

The loop gain opened at SENSE is plotted below at tt_nom at the two ends of
the phase margin row, 50 uA with 100 pF and 10 mA with no load capacitance,
beside Welt's prediction for the same point. Both were drawn by
``welt bode --out doc/figures`` on the netlist of the same working tree, and
give 67.0 degrees at 0.75 MHz and 115.3 degrees at 18.8 MHz in ngspice
against 64.2 degrees at 0.74 MHz and 112.5 degrees at 16.9 MHz in Welt.

.. image:: figures/bode_tt_nom_50u_100p.png
.. image:: figures/bode_tt_nom_10000u_0p.png

5.4 Figures held to Welt
------------------------

Two figures of the schematic are compared with Welt's own calculation by
tests/test_ldo.py, running the iq and dcload benches on the schematic. The
quiescent current is held to the sum of the branch currents of Welt's
operating point within 15 % at tt_nom and ff_hot_max at 3.6 V and at
ss_hot_min at 1.5 V, and the load regulation at ff_hot_max to the spread of
Welt's VOUT over the load within 25 %. The loop figures are held point by
point by ``welt compare --schematic`` (welt_agreement.rst).
