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

The regulator is not built yet. Only its power stage, the cell ``ldo_pass``,
exists. The operating range and every limit the regulator must meet are held
by the locked specification in signoff/ldo.limits.toml.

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

3.1 Power stage
---------------

The pass device Mo is an array of ``sg13_hv_pmos`` fingers. The sense device
MS is made of the same fingers, shares the gate and source of Mo and is placed
in common centroid inside the Mo array. In ``ldo_pass`` Mo has 1000 fingers of
2.2 um at L 0.5 um and MS has 8, which sets the sense ratio N to 125. A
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
compensation. A feed-forward MIM capacitor across the upper divider resistor
cancels the pole of the feedback node.

3.4 Boost
---------

A boost coupled from VOUT adds pull-down current on the gate of Mo while VOUT
falls, and idles at zero otherwise. It only pulls the gate down, so it cannot
turn Mo off when VOUT rises. The boost is a second feedback path and is part
of the loop model.

3.5 Minimum bias and start-up
-----------------------------

Ib1 is a small bias current made inside the block from VIN. It keeps the
amplifier running when the load, and with it the sensed current, is zero.
Because the circuit can rest with every current at zero, a start-up branch
starts the bias and releases itself once the loop runs. This branch starts
only the regulator's own bias and cannot raise VOUT while VREF is missing.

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

4. Rules for the parts not built yet
====================================

The rules below answer the second review (design_review.rst, section 2). The
circuit they concern is not built, so none of them has been run. Each is
added with the schematic and its testbenches.

4.1 Stability of the inner loops
--------------------------------

Breaking the loop at SENSE leaves the compensation path and the boost closed
through the gate of Mo, and an unstable inner loop does not show in that
margin. The loop testbench therefore gets a second probe, which ties SENSE to
VOUT and breaks the loop at the joined gates of Mo and MS, where the main
loop, the current feedback, the compensation path and the boost all meet. It
runs over the locked grid of the phase margin row and is held to the same
minimum. A transient testbench also applies small load steps at every point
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
