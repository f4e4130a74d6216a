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
specification in signoff/ldo.limits.toml, in the small-signal, DC and
transient testbenches of section 5. Only its power stage, the cell
``ldo_pass``, is laid out so far.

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
                  be valid while VOUT is still 0 V. The margins are measured
                  with an ideal VREF source. A resistive source of about
                  10 kohm without decoupling makes the margin at SENSE miss
                  45 degrees at ss_cold_min, so VREF must come from a low
                  impedance or be decoupled to VSS at the pin.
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
ldo_core       the cells below, joined at GATE, DIODE, SG, NB, IB, PB, TAIL and FB
ldo_pass       Mo (M1) and MS (M2)
ldo_amp        pair MA1/MA2, mirror load MA3/MA4, tail MT and MT0, sense
               mirror MN1/MN2, voltage mirror MV1/MV2
ldo_buffer     Cc (CC), CX, buffers MC and MC2, their sinks MQ, MQ2, MQ0 and MQ02,
               gate bias MCB on RX
ldo_dip        dip detector adding to the tail: CD, MDS, MDC, MDL, MDD, MDO,
               MDM, MDK, MDP, MDB, MDR, MDW, MDT, and CIB on the buffer gate
ldo_idle       load sources MF3 and MF4 with their replica MFD, MCR and MQR, and
               the minimum load MBL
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
sinks 0.25 Ib1 + (2P/N)·Io, with 2P/N = 24/8 of the sensed current. MA3 is
drawn from the Mo finger, 28 fingers against the 1400 of Mo, and carries
(P/N)·Io at balance at the current density of Mo, together with its share of
the buffer current (section 3.3). The amplifier output then rests at the
gate voltage Mo needs for the present load, which is the source of the load
regulation of the DCF loop. Welt chooses Mo, the pair and VREF together, with
one VREF for every corner, because the headroom must hold at both ss corners
at the bottom of the input range.

3.3 Current-buffer compensation
-------------------------------

A MIM capacitor Cc feeds VOUT into a common-gate buffer at the high-impedance
node of the amplifier. The buffer is biased by a fixed current of 2 Ib1 plus
16/8 of the sensed current, so its transconductance follows the load. CX, a
MIM capacitor of 30 um a side from GATE to the buffer source BUF, adds phase
to the inner loop through Cc, the buffer and the gate of Mo. The sense
mirror ratio therefore sets both the amplifier bias and the strength of the
compensation. A second buffer MC2 draws the same current from the diode side
of the mirror load, so the pair stays balanced. The gates of both buffers are
biased by MCB, a copy of MC at its no-load current density, standing on RX,
which carries Ib1. RX is sized for 0.24 V at the buffer sources at tt_nom.
The fixed sinks MQ0 and MQ02 are drawn at L 5 um (70/5), where they carry
about 2 Ib1 from NB. At no load the pair must absorb their difference on a
tail of a few tenths of a microampere, and the longer device gives them
8.75 times the area of a copy of the 20/1 unit. Their drain voltage at no
load is 0.16 V (ss_cold_min) to 0.33 V (ff_hot_max) in the operating point
of the iq testbench on 26 December 2026, which leaves no room for a lower
current density. A feed-forward MIM capacitor across the upper divider
resistor cancels the pole of the feedback node.

3.4 Dip detector
----------------

The dip detector adds current to the tail of the error amplifier while VOUT
falls, and the pair steers it onto the gate of Mo only while FB is below
VREF. It replaces the boost of the starting design, whose rest current of
about 1 nA could not be raised without costing the PSRR row and the balance
of the amplifier (welt_method.rst, section 5.6). Its devices are listed in the
table below, with Ib1 the minimum bias current.

======  ==============================  ================================================
Device  Size                            Function
======  ==============================  ================================================
CD      MIM 30 um x 30 um               couples VOUT onto DIPS
MDS     NMOS 10.5/5, gate NB            sinks I0 of 0.3 Ib1 from DIPS
MDC     NMOS 2/1, gate IB               common-gate detector from DIPD to DIPS
MDL     PMOS 2.7/4, gate PB             load of DIPD, 0.27 Ib1
MDD     PMOS 0.5/0.5, diode             carries I0 less the load
MDO     PMOS 0.5/0.5, 12 in parallel    copies MDD into DIPP
MDM     PMOS 160/4, gate PB             limits MDO to 16 Ib1
MDK     PMOS 6/0.5, gate VSS            cascode from DIPP to DIPM
MDP     PMOS 0.3/4, gate PB             keeper of DIPP, 0.03 Ib1
MDB     NMOS 30/1, gate NB              bleeds 1.5 Ib1 from DIPM
MDR     NMOS 2/1, gate DIPS             resets DIPM when DIPS rises
MDW     NMOS 1/1, diode                 input of the tail mirror
MDT     NMOS 1/1, 10 in parallel        adds ten times MDW to the tail
CIB     MIM 25 um x 25 um               holds the buffer gate IB
======  ==============================  ================================================

At rest the copy in MDO stays under the bleeder, so DIPM sits near 0 V and
MDT carries leakage only. The current of MDD is the small difference of MDS
and MDL, so MDS is drawn at L 5 um, like the fixed sinks of the buffer, with
8.75 times the area of a 6/1 copy of the bias unit, and the bleeder can
sink 1.5 Ib1, about four times the copy at rest. The row
``quiescent_current_mismatch`` judges the quiescent current in 40 mismatch
samples at every corner (section 5.2). In a scratch run of the iq testbench
on 26 December 2026 over the same seeds, at every corner and at 1.5 V and
3.6 V, DIPM stayed at or below 36 mV (seed 8, ss_cold_min, 3.6 V), where
seed 8 had lifted it to 0.60 V at ff_hot_max before. The path draws 0.41 uA
from VIN at ff_hot_max and 3.6 V in Welt's model (``welt predict``), within
the 2 uA that the plan gives it, and the added tail is common to both sides
of the pair, so it puts 0.001 nA at most into the gate of Mo at no load.
DIPD is a diode node referred to VIN, so no VIN ripple reaches the tail. A
fall of VOUT lowers DIPS, the current of MDC rises by e for every n kT/q of
the fall, and its excess over the load flows through MDD and its copy past
the bleeder into MDW. CIB keeps the coupling of DIPS through the gate of MDC
out of the buffer gate, which would otherwise lower the unity-gain frequency
at light load by a fifth. The cascode MDK keeps the gate-to-drain voltage of
MDO below the gate limit when DIPD rises to VIN at the load release. The path
pulls the gate of Mo only through the pair, within the tail it adds, so the four-diode clamp is unchanged. In the scratch
runs of the review at 3.6 V the gate stayed at or above 2.71 V through the
step (design_review.rst, section 3).

3.5 Minimum bias and start-up
-----------------------------

Ib1 is a small bias current made inside the block from VIN. It keeps the
amplifier running when the load, and with it the sensed current, is zero. It
comes from a beta multiplier: the diode MB1 and eight units of it in MB2,
with RB in the source of MB2, so Ib1 = (VGS(MB1) - VGS(MB2))/R(RB), about
1.1 uA at tt_nom. RB is ``rppd`` of 121 um, whose sheet varies by about 10 %
over the corners and little with temperature, where ``rhigh`` varies by about
25 % and falls by a fifth at 125 C. RX under the buffer replica is ``rppd``
too, so that Ib1 times RX stays near 0.24 V. A reference of VGS over R, with its follower stacked on the
diode, needs two gate voltages plus a drain margin and starves at 1.5 V at ss,
-40 C, where the tail then carried a tenth of its current (ngspice operating
point of the first drawing, 24 December 2026). The beta multiplier
needs one gate voltage. Its current rises with temperature, from 0.66 uA at
ss_cold_min to 1.55 uA at ff_hot_max in Welt's model (0.51 uA to 2.60 uA with
``rhigh``), which leaves room in the quiescent budget for the minimum load.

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
at most 3.6 V at all times and at every temperature, with two exceptions:
MA2 from gate to drain while VREF is still low in the late start, and MDC,
and MSU1 from gate to source, when VIN rises to 3.6 V within 1 us, at
power-up as after a power-down (section 5.7). The gate limit is the rating of
the HV devices in the SG13G2 Process Specification (sections 2.4 and 2.5),
which is stated at 27 C for L of at least 0.6 um (NMOS) and 0.5 um (PMOS). At
the top of the input range the gate drive of Mo is clamped at VIN - 3.3 V,
including while the load-step path pulls. The safe-operating-area cards of
the device models are not used. They lie below the ratings of the process
specification, and no design can meet them, because the drain of Mo sits
VIN - VOUT from its well, more than the 1.6 V the cards allow to bulk at the
top of the input range.

3.8 No-load balance
-------------------

At no load the fixed currents of the tail and of the buffer sinks would flow
through the mirror load at a far higher current density than Mo carries, and
MA4, whose drain is the gate of Mo, would sit at the small VSG of Mo. The
cell ``ldo_idle`` keeps most of the fixed current out of the mirror load and
holds a minimum current in Mo. Its devices are listed in the table below.

======  ==========================  ======================================================
Device  Size                        Function
======  ==========================  ======================================================
MCR     NMOS 25/1, gate IB          quarter-size copy of MC
MQR     NMOS 17.5/5, gate NB        quarter-size copy of the fixed sink MQ0
MFD     PMOS 25/5, diode            carries the replica current, 0.5 Ib1
MF3     PMOS 90/5, gate of MFD      feeds 0.9 of the buffer's fixed sink into DIODE
MF4     PMOS 90/5, gate of MFD      feeds the same into GATE
MBL     NMOS 160/1, gate NB         minimum load of 8 Ib1 on VOUT
======  ==========================  ======================================================

MF3 and MF4 sit at the same drain voltage when DIODE meets GATE, so they
match each other at every load, and the replica copies the buffer sink at the
buffer's own gate and drain voltages. They carry nothing while the buffer
gate is still low at start-up. The mirror load then carries the tail's share
and a tenth of the buffer's at no load, about 0.55 uA at tt_nom in Welt's
model against 1.8 uA in each source. The minimum load keeps Mo at about
10 uA at no load (13.7 uA at ff_hot_max), which lifts its VSG and with it
the drain voltage of MA4, and raises the transconductance of Mo at no load. The light
fixed tail of section 3.2 lets the pair's transconductance at no load follow
the minimum load through the sense mirror instead of Ib1.

4. Rules of the second review
=============================

The rules below answer the second review (design_review.rst, section 2).
Each is a project row of signoff/ldo.toml, judged by ``signoff run`` beside
the rows of the specification (section 5).

4.1 Stability of the inner loops
--------------------------------

Breaking the loop at SENSE leaves the compensation path and the load-step
path closed through the gate of Mo, and an unstable inner loop does not show in that
margin. The loop testbench therefore gets a second probe, which ties SENSE to
VOUT and breaks the loop at the joined gates of Mo and MS, where the main
loop, the current feedback, the compensation path and the load-step path
all meet. It
runs over the locked grid of the phase margin row and is held to the same
minimum by the project row ``phase_margin_gate``. Its testbench loop_gate
instantiates ``ldo_open``, a netlist that the Makefile makes from that of
``ldo`` by giving the gates of Mo and MS a port of their own (PASS) apart
from the amplifier output (GATE), so the regulator under test is the drawn
one. A transient testbench also applies small load steps at every point
of that grid, and a run fails when the ringing of VOUT does not decay. The
steps also reach local loops that do not pass through the gate, such as the
one inside the voltage mirror.

The ring testbench steps the load up by 10 % at 1 us and back at 11 us,
each edge in 10 ns, and stops at 21 us. At no load the step is 0 A to 5 uA.
Its figure ``decay_us`` is the longer of the two times from an edge until
VOUT stays within 2 % of its largest deviation after that edge, taken from
the value of VOUT at the end of the window, 10 us after the edge. A ring that
does not decay fills the window and reads about 10 us, and a step that moves
VOUT by less than 20 uV gives no figure. The windows were 5 us long before
the second revision; a loop of 20 degrees at no load still decays within
about 8 us, which the longer window reads. The project row
``settling_ring_no_load`` holds the step at no load to the same 2 us at 0,
10, 33 and 100 pF. The project row ``settling_ring`` holds the figure to at most 2 us at
every point of the grid. This is twice the time the settling row allows after
the large step and a fifth of the window, so ringing that lasts through a
fifth of the window fails, while the slowest decay of a stable loop on the grid,
that of the main loop at 50 uA with 100 pF, is 1.17 us (section 5.2). The
figure is a decay time, not a damping ratio. A loop with little margin that
still decays within 2 us passes it, and the margin rows judge that loop.
tests/test_ldo.py cuts Cc from 45 um to 6 um a side in a copy of the netlist.
At tt_nom, 50 uA and 100 pF the loop testbench then gives 4.8 degrees and the
ring figure 4.98 us, which fails the row, against 67.0 degrees and 0.89 us as
drawn. At 1 mA and 33 pF the same cut leaves 29.5 degrees and a figure of
0.23 us, which passes (scratch run with the same decks).

4.2 Start-up peak
-----------------

The startup testbench prints the peak of VOUT, ``peak_v``, the higher of its
two starts (section 4.4), and the project row ``startup_peak`` holds it to at
most 1.32 V in every start-up run. This is 10 % above 1.2 V and stays under
the 1.65 V gate rating at 125 C of the LV devices of the PLL (SG13G2 Process
Specification, sections 2.1 and 2.2). The structure can overshoot, because
the gate of Mo is held low while VOUT is below target, and at light load only
the tail lifts it again. The schematic misses the limit at no load
(section 5.6).

4.3 Voltage limits under test
-----------------------------

The soa testbench runs at ff_hot_max and ff_cold_max, the corners at 3.6 V,
with 0 pF and 100 pF of load capacitance. One regulator passes in turn
through the DC load sweep from 0 to 10 mA, the load step of the step
testbench, and three start-ups as in the startup testbench (no load, no load
with VREF late, and 120 ohm), with the sources switched by ``alter``
between the analyses. After each analysis it writes the voltage of every
terminal node of the regulator. The post script ``python -m welt.soa``
computes \|VGS\|, \|VGD\| and \|VDS\| of every MOS device at every point and
prints the largest gate voltage, ``vg_max_v``, and the largest drain voltage,
``vds_max_v``, each with the device, the terminal pair, the analysis and the
moment where it was reached. The voltage across a resistor or a MIM capacitor
is counted as its VDS, and bulk terminals are not judged. The project rows
``soa_gate`` and ``soa_drain`` hold the figures to the limits of section 3.7,
and ``signoff run``, which ``make test`` calls, judges them.

The nodes come from benches/ldo/soa_terminals.txt, which the script
benches/ldo/soa_terminals.py writes from the schematic netlist, one line per
device with the node of each terminal. tests/test_soa.py fails when the
committed list differs from what the script writes, and so when a device of
the netlist is missing from it, and when the deck does not write a listed
node. The post script also holds the list to the netlist that signoff writes
into each run folder (cells.spice), and a run whose netlist has a device or a
node that the list lacks gives no figure. The list follows the schematic, so
the extracted netlist, whose devices are renamed, will need its own list.

4.4 Reference at start-up
-------------------------

VREF must come from a block supplied from VIN and be valid while VOUT is
still 0 V. A PLL bias block supplied from VOUT would hold VREF, and with it
the target, at 0 V, and the regulator would not start. The startup testbench
therefore runs a second regulator beside the first, on the same VIN ramp,
whose VREF stays at 0 V until 20 us, ten microseconds after VIN has settled,
and then rises in 1 us. Its figure ``late_settle_us`` is the time from 20 us
until VOUT stays within 2 % of 1.2 V, and the project row
``startup_vref_late`` holds it to the 50 us of the start-up row. A start that
never reaches the band by the stop time at 80 us gives no figure, so the row
fails. The peak limit of section 4.2 applies to this start as well.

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
step       transient to 10 us, largest step 1 ns: 0.1   undershoot_mv, settle_ns,          4.3 s to 7.5 s
           mA to 2 us, ramp to 10 mA in 100 ns, hold    overshoot_mv, release_peak_v,
           to 6 us, ramp back in 100 ns                 rise_swings, fall_swings
ring       transient to 21 us, largest step 2 ns: the   decay_us                           2.4 s to 3.6 s
           load of the grid point up by 10 % at 1 us    (before the 21 us window)
           and back at 11 us, each in 10 ns, or 5 uA
           at no load
startup    transient to 80 us, largest step 10 ns:      settle_us, late_settle_us,         6.0 s to 11.7 s
           VIN ramped from 0 in 10 us, two regulators   peak_v
           (VREF present, VREF from 20 us), load
           1.2 V/iload
soa        at 3.6 V, DC sweep of the load from 0 to     vg_max_v, vds_max_v                14.4 s to
           10 mA, the step of step, and three                                              15.7 s
           start-ups of startup (no load, VREF late,
           120 ohm), one regulator
=========  ===========================================  =================================  ===========

The step, ring and startup testbenches were timed in the same way on run
folders of the whole ``signoff run`` of section 5.2, at two or three corners
each, while other runs shared the machine, so their times scatter by up to
1.7 times. The soa testbench was timed on an idle machine at both of its
corners, and its post script adds 1.4 s.

No testbench of the regulator sets a node set, and each prints its figures
only when its operating point regulates, with VOUT within 0.1 V of 1.2 V, so
that a run on any other solution fails. At -40 C and 1.5 V the load-step
path and the clamp stack run at nanoamperes and below, and from a cold start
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

The transient testbenches solve their operating point directly at the start
load, as the AC testbenches do, and write VOUT at every time point the solver
takes with ``wrdata``. The figures are computed from that file by the post
script of each testbench, ``python -m welt.waveform`` (welt/waveform.py). The
step and ring figures are printed only when VOUT regulates, within 0.1 V of
1.2 V, before the first edge and at the end of each window. A figure that the
waveform leaves undecided, such as a start that is still outside its band at
the stop time, is left out with its reason, so that its row fails as not
measured, while the other figures of the run are still printed. A missing or
garbled waveform file gives no figure at all.

With the dip detector in place of the boost, the operating points of the
AC and transient testbenches at ss_cold_min and ss_hot_min were no longer
found reliably. In a scratch run of the 350 operating points of the loop,
loop_gate, psrr, step, ring and iq testbenches, 40 ended away from
regulation, at VOUT of -2.4 V to 2.0 V, after gmin and source stepping had
failed (design review finding 23). The loop, loop_gate, psrr, step and ring
testbenches therefore set ngspice's ``rshunt`` to 10 Tohm, a shunt from every
node to ground that draws at most 0.4 pA a node, and with it all 350 solve
without a fallback. The testbenches that walk VIN down from 3.6 V need no
shunt and carry none, so the clamp stack of the soa testbench keeps its
leakage-set voltages.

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

The whole ``signoff run signoff/ldo.toml`` of 26 December 2026 on the working
tree that became the commit of the dip detector's rest (section 3.4), with the
fixed buffer sinks of section 3.3, run on the machine's eight cores beside
other work, gave SIGNOFF OPEN. It judged the schematic of ``ldo`` and
``ldo_open`` together with the layout of ``ldo_pass``. The worst figure of
every row it measured is given in the table below, beside that of the same
run on the schematic before both changes, with the fixed sinks and MDS as
copies of the bias unit at L 1 um and the bleeder at 0.6 Ib1. Each row was
judged at every corner of the specification, and the ``where`` column names
the corner and grid point of the worst figure.

==========================  ==========  ==========  ===========  ==================================  ==========
Row                         Limit       Before      Worst        Where                               Status
==========================  ==========  ==========  ===========  ==================================  ==========
phase_margin                >= 45 deg   49.3 deg    49.2 deg     ss_cold_min, 10 mA, 100 pF          met
phase_margin_gate           >= 45 deg   44.0 deg    44.1 deg     ss_cold_min, 1 mA, 100 pF           missed,
                                                                                                     1 of 100
phase_margin_no_load        >= 45 deg   52.9 deg    53.1 deg     ff_cold_max, 100 pF                 met
phase_margin_gate_no_load   >= 45 deg   55.1 deg    55.2 deg     ff_cold_max, 100 pF                 met
quiescent_current           <= 30 uA    27.8 uA     27.0 uA      ff_hot_max, 3.6 V                   met
quiescent_current_mismatch  <= 30 uA    41.5 uA     30.28 uA     ff_hot_max, 3.6 V, sample 8         missed,
                                                                                                     1 of 400
load_regulation             <= 5 mV     3.35 mV     3.27 mV      ff_hot_max                          met
load_regulation_mismatch    <= 5 mV     --          19.1 mV      ss_cold_min, sample 36              missed,
                                                                                                     62 of 200
psrr_100k                   >= 30 dB    30.04 dB    30.08 dB     ss_hot_min, 50 uA, 100 pF           met
accuracy_yield              >= 0.95     1.0         1.0          every corner, 40 samples            met
undershoot                  <= 80 mV    285.6 mV    296.2 mV     ss_hot_min, 10 pF                   missed,
                                                                                                     20 of 20
settling                    <= 1000 ns  211 ns      210 ns       ss_cold_min, 33 pF                  met
release_peak                <= 1.32 V   1.44 V      1.44 V       ff_hot_max, 0 pF                    missed,
                                                                                                     15 of 20
startup                     <= 50 us    41.7 us     29.2 us      ss_cold_min, no load, 100 pF        met
settling_ring               <= 2 us     1.23 us     1.14 us      ss_hot_min, 50 uA, 100 pF           met
settling_ring_no_load       <= 2 us     4.93 us     4.94 us      ss_hot_min, 100 pF                  missed,
                                                                                                     13 of 20
startup_peak                <= 1.32 V   1.90 V      1.84 V       ff_hot_max, no load, 0 pF           missed,
                                                                                                     9 of 20
startup_vref_late           <= 50 us    24.9 us     22.5 us      ss_cold_min, no load, 100 pF        met
soa_gate                    <= 3.3 V    3.59 V      3.47 V       ff_hot_max, 100 pF                  missed,
                                                                                                     2 of 4
soa_drain                   <= 3.6 V    3.595 V     3.59 V       ff_hot_max, 0 pF                    met
overshoot                   <= 80 mV    236.1 mV    237.8 mV     ff_hot_max, 0 pF                    stretch,
                                                                                                     missed
psrr_10m                    >= 30 dB    -0.1 dB     -0.2 dB      ss_hot_min, 50 uA, 0 pF             stretch,
                                                                                                     missed
line_regulation             <= 1 mV/V   0.65 mV/V   0.65 mV/V    ss_cold_min                         stretch,
                                                                                                     met
==========================  ==========  ==========  ===========  ==================================  ==========

With the extracted ldo_pass in place of its schematic, the margin at SENSE
misses 45 degrees at ss_cold_min, 10 mA, 100 pF, the gate margin misses at
more points and the undershoot grows.

The run before the changes gave no figure for ``load_regulation_mismatch``,
because at ff_hot_max sample 24 the load sweep ended on a solution with VOUT
above VIN, and its ``quiescent_current_mismatch`` figure is from a scratch
run of the iq testbench with the kit's mismatch libraries and the same seeds
on that schematic. Now every sample
gives a figure. Every row and corner that was met before is met. The load
regulation over mismatch is still missed at 62 of 200 samples, and the
quiescent current in one sample, where a mismatch of the bias raises Ib1. The
``startup_peak`` row is met at five more points; the mechanism was not
traced. With the dip detector resting further from its threshold the
undershoot grows by 10.6 mV, and the step at no load at tt_nom with 10 pF and
33 pF now decays in 2.05 us and 2.01 us, against 1.97 us and 1.78 us, in a
row that tt_nom already misses with 100 pF.

The third revision's load-step path was drawn as ``ldo_fast`` and signed off
whole in a second clone. It lowered the undershoot to 203.7 mV and the
release peak to 1.414 V, but lost both margins at no load, load regulation
and the accuracy yield, so it was not kept, and the committed schematic is
the second revision with the fixed sinks of section 3.3.
design_review.rst, section 4.3, gives the drawn path's figures.

The spec check of this run took 536 s, shared with other runs on the
machine's eight cores. The runs of .ci/run on a clean clone (``taskset -c 0,1``, empty HOME)
are listed in the table below.

==========  ===========  ===========  ======================================
Commit      .ci/run      Spec check   Change
==========  ===========  ===========  ======================================
3b7a6ba     7 min 56 s   --           small-signal testbenches
81595c2     12 min 46 s  258 s        operating points of section 5.1
a13cad3     17 min 56 s  540 s        transient testbenches
5e61af5     19 min 4 s   615 s        second read of the transient work
43621e9     23 min 33 s  693 s        dip detector; the lock check failed on a
                                      pending row of its own, since removed
6dd0661     37 min 16 s  967 s        step rows at four load capacitances,
                                      ``release_peak``, checks of bad input
359c44e     58 min 55 s  1821 s       second revision: no-load balance, inner
                                      loop, rows at no load, ring windows of
                                      10 us
4a60805     44 min 57 s  1496 s       undershoot bound and second-path
                                      candidates in Welt, ramp at four load
                                      capacitances; the tests run in two
                                      halves side by side
ee02947     43 min 10 s  1495 s       third revision's records, the drawn
                                      path not kept; SIGNOFF OPEN, compare
                                      0 of 100 points outside 20 %
5c17236     29 min 25 s  1210 s       rows over 40 mismatch samples of
                                      dcload and iq (600 more runs), fixed
                                      sinks and MDS at L 5 um; SIGNOFF OPEN,
                                      compare 0 of 100 points outside 20 %
==========  ===========  ===========  ======================================

The run at 6dd0661 adds ten step runs, about 60 s of CPU time, and 64 tests,
which take about 22 s on two cores. The machine itself ran slower
during it: the device tables, whose code did not change, took 291.7 s
against the 163.8 s of welt_tables.rst on the same two cores. The CI budget
is 60 minutes. The run at 359c44e took 58 min 55 s, one minute under it:
the tests took 22 min 22 s (793 passed, 10 listed misses), the device tables
265.6 s and the spec check 1821 s. Against the run at 6dd0661 the ring runs
are twice as long, 40 runs at no load are new, the operating points that
Newton misses at ss_cold_min run a transient of 200 us, and the model solves
its copies in five rounds instead of three; the share of each in the increase was not
measured. The run at 4a60805 won 14 minutes back: the tests ran as two
halves side by side, one a core, in 11 min 44 s and 13 min 56 s (97 and 732
passed, 3 and 7 listed misses), where the single run of 359c44e left the
second core idle for its 22 min 22 s. At ee02947 the halves took 12 min 7 s
and 10 min 40 s (112 and 725 passed, 3 and 7 listed misses). At 5c17236 they
took 5 min 50 s and 5 min 24 s (112 and 721 passed, 3 and 12 listed
misses), about half the time for nearly the same tests, so the machine ran
faster than on the earlier runs, and the share of the 600 added runs in the
spec check was not measured. The runs on the extracted netlist of the whole
regulator are still to come (Welt and the DCF regulator: design plan,
section 13.3).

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

Three figures of the schematic are compared with Welt's own calculation by
tests/test_ldo.py, running the iq, dcload and step benches on the schematic.
The quiescent current is held to the sum of the branch currents of Welt's
operating point within 15 % at tt_nom and ff_hot_max at 3.6 V and at
ss_hot_min at 1.5 V, the load regulation at ff_hot_max to the spread of
Welt's VOUT over the load within 25 %, and the undershoot at ff_cold_max
with 100 pF to Welt's ramp estimate within 25 %. The loop figures are held point
by point by ``welt compare --schematic`` (welt_agreement.rst).

5.5 Load step
-------------

The step testbench gives the figures in the table below, from the sign-off
run of .ci/run at commit 4a60805 on the second revision. Welt's undershoot
and release peak are those of ``transient.undershoot`` and
``transient.release`` for the same design (``welt predict`` prints the
undershoot). The undershoot and overshoot are taken from VOUT just before
each ramp, the settling time from the end of the rising ramp to the last
exit from 1 % of VOUT at the end of the hold, and the release peak is the
highest VOUT after the load falls. A swing is an excursion beyond 10 mV from
VOUT at the end of the hold (rise) or of the run (fall), counted anew at each
change of side.

===========  =======  ======  ======  ======  ====  ======  =======  ======  =======
Corner       Cload    Under   Welt    Error   Set   Over    Release  Welt    Swings
===========  =======  ======  ======  ======  ====  ======  =======  ======  =======
tt_nom       0 pF     195.8   165.1   -16 %   131   180.3   1.380    1.407   2 / 2
tt_nom       10 pF    212.9   170.4   -20 %   131   151.5   1.352    1.386   4 / 2
tt_nom       33 pF    197.7   162.0   -18 %   130   126.1   1.326    1.363   4 / 2
tt_nom       100 pF   170.6   143.6   -16 %   130   98.5    1.299    1.334   4 / 2
ss_cold_min  0 pF     196.4   178.8   -9 %    210   158.9   1.358    1.365   2 / 2
ss_cold_min  10 pF    216.4   188.6   -13 %   211   134.9   1.334    1.351   2 / 2
ss_cold_min  33 pF    215.6   195.3   -9 %    211   112.3   1.311    1.333   4 / 2
ss_cold_min  100 pF   196.8   188.6   -4 %    209   87.3    1.286    1.311   4 / 2
ss_hot_min   0 pF     263.4   214.9   -18 %   161   231.7   1.431    1.458   2 / 2
ss_hot_min   10 pF    285.6   223.5   -22 %   161   204.6   1.403    1.446   2 / 2
ss_hot_min   33 pF    274.9   218.2   -21 %   162   174.6   1.373    1.425   2 / 2
ss_hot_min   100 pF   244.4   200.6   -18 %   161   139.6   1.338    1.391   4 / 2
ff_hot_max   0 pF     236.8   208.2   -12 %   74    236.1   1.437    1.493   2 / 2
ff_hot_max   10 pF    252.8   208.4   -18 %   74    198.5   1.399    1.461   6 / 2
ff_hot_max   33 pF    228.1   192.2   -16 %   73    166.5   1.367    1.426   4 / 2
ff_hot_max   100 pF   193.6   167.6   -13 %   72    132.2   1.333    1.384   4 / 2
ff_cold_max  0 pF     162.9   166.4   +2 %    97    148.2   1.348    1.367   4 / 2
ff_cold_max  10 pF    179.1   176.4   -2 %    96    123.0   1.323    1.349   6 / 2
ff_cold_max  33 pF    165.3   174.5   +6 %    96    101.4   1.302    1.329   4 / 2
ff_cold_max  100 pF   140.3   158.8   +13 %   95    77.9    1.278    1.305   4 / 2
===========  =======  ======  ======  ======  ====  ======  =======  ======  =======

Undershoot (Under), Welt's estimate, settling (Set) and overshoot (Over)
are in millivolts and nanoseconds, the release peaks in volts, and the
swings are given for the rise and the fall. The undershoot misses 80 mV at
every point, at 140 mV to 286 mV, and at every corner 10 pF is worse than
both 0 and 100 pF. At 0.1 mA Mo has
about 2.5 mS, so to follow a load that rises by 0.1 mA per nanosecond its
gate must fall at about 40 mV/ns, and at 0 pF the output node holds about
1.6 pF, so the dip forms within a few nanoseconds. The dip detector adds
its first microampere to the tail only once the dip has formed (design
review finding 21). Welt's bound asks for 100 uA out of the gate within
1 ns of the start of the ramp (welt_method.rst, section 5.8), and no path
found does that without losing the margins at light load or at no load
(design_review.rst, section 4). VOUT returns within 72 ns to 211 ns, so the
settling row is met, and the fall gives two swings at every point, so the
dip detector does not fire after the release within the testbench's 4 us.
At the fall of the load only the tail turns Mo off, and VOUT peaks at
1.28 V to 1.44 V, which misses the 1.32 V of ``release_peak`` at 15 of the
20 points.

Welt's undershoot reads 22 % low (ss_hot_min, 10 pF) to 13 % high
(ff_cold_max, 100 pF), inside the 25 % that the optimiser may take it at,
and low at 17 of the 20 points, so it is optimistic where the testbench is
worst. Its release peak rises over 1.2 V by 5 % to 38 % more than the
testbench's at every point, so it is pessimistic. tests/test_ldo.py holds
the undershoot to the testbench at ff_cold_max with 100 pF within 25 %, and
tests/test_bound.py holds the release with a frozen gate to the hand figure
of the excess charge.

5.6 Start-up
------------

The startup testbench gives the figures in the table below, from the sign-off
run of section 5.2. VIN rises from 0 V in 10 us. The settling times of the
start with VREF present count from the start of the VIN ramp, those of the
late start from the rise of VREF at 20 us, and the peak is the higher of the
two starts of each run, which the row ``startup_peak`` takes.

===========  ========  ============  ============  ============
Corner       Load      Settling,     Late,         Peak,
                       0 / 100 pF    0 / 100 pF    0 / 100 pF
===========  ========  ============  ============  ============
tt_nom       none      11.0 / 10.9   9.3 / 6.2     1.40 / 1.26
tt_nom       120 ohm   5.0 / 5.0     1.0 / 1.0     1.55 / 1.55
ss_cold_min  none      28.8 / 29.2   21.1 / 22.5   1.20 / 1.20
ss_cold_min  120 ohm   12.6 / 12.6   1.2 / 1.2     1.44 / 1.45
ss_hot_min   none      19.8 / 16.1   9.9 / 7.3     1.25 / 1.22
ss_hot_min   120 ohm   8.8 / 8.8     1.1 / 1.1     1.24 / 1.24
ff_hot_max   none      10.2 / 10.6   5.2 / 4.4     1.84 / 1.53
ff_hot_max   120 ohm   3.6 / 3.6     1.0 / 1.0     1.22 / 1.23
ff_cold_max  none      10.0 / 10.7   9.0 / 6.0     1.28 / 1.24
ff_cold_max  120 ohm   4.8 / 4.8     1.0 / 1.0     1.64 / 1.64
===========  ========  ============  ============  ============

Settling is in microseconds and peaks are in volts. Every start settles
within 29.2 us, and every late start within 22.5 us of the rise of VREF, so
the startup and startup_vref_late rows are met. With the 10 us VIN ramp of
the testbench the peak reaches 1.84 V (ff_hot_max, no load, 0 pF) and
exceeds 1.32 V in 9 of the 20 runs, so ``startup_peak`` is missed. A faster
VIN ramp peaks higher. The gate of Mo is held low while the bias starts, and
only the divider, the minimum load and the load discharge the overshoot
(design review findings 17 and 26).

5.7 Device voltages
-------------------

The soa testbench gives the figures in the table below, from the sign-off run
of section 5.2, each with the device and the moment that reached it.

===========  ======  ========================================  ========================================
Corner       Cload   Gate (soa_gate, 3.3 V)                    Drain (soa_drain, 3.6 V)
===========  ======  ========================================  ========================================
ff_hot_max   0 pF    3.40 V, VGD of MA2, VREF late, 20 us      3.59 V, VDS of MSU1, load step, 2.0 us
ff_hot_max   100 pF  3.47 V, VGD of MA2, VREF late, 11.5 us    3.59 V, VDS of MSU1, load step, 2.05 us
ff_cold_max  0 pF    3.12 V, VGD of MA2, VREF late, 20 us      3.58 V, VDS of MSU1, load step, 6.1 us
ff_cold_max  100 pF  3.15 V, VGD of MA2, VREF late, 11.3 us    3.58 V, VDS of MSU1, load step, 2.04 us
===========  ======  ========================================  ========================================

While VREF is still at 0 V in the late start, the gate of MA2 sits at 0 V and
its drain at the gate of Mo, near VIN, so MA2 carries up to 3.47 V from gate
to drain. MA2 in the late start is the only miss in the soa testbench's runs.
MDC, and MSU1 from gate to source, also exceed the gate limit when VIN rises
to 3.6 V within 1 us, at power-up as after a power-down. The soa testbench
ramps VIN in 10 us and runs no power cycle. The late start of MA2 and the
fast VIN rise are both carried by ``ldo:spec:soa_gate*``. MSU1 of the start-up branch holds 3.59 V with its
drain just above ground, which meets the drain limit with 9 mV to spare.
