.. ===========================================================================
.. welt_tables.rst  Device tables of Welt
.. ===========================================================================

=======================
Welt: MOS device tables
=======================

1. Design
=========

``welt tables`` sweeps the kit's four MOS devices with ngspice and stores
their operating-point values as tables, which the loop model and the
optimiser read through a lookup. Each table holds one device at one corner of
the locked specification. Its axes are the gate length L, VSB, VDS and VGS,
and gm/ID is only an output. Near weak inversion gm/ID is flat and not
monotonic, so two currents can share one value (design review, finding 4).
A design point is therefore found along the VGS axis, either from its VGS or
from the current per width it must carry.

Every sweep runs one device of W 2 um in a single finger, at one length and
one corner, in its own folder under build/tables/runs and with one ngspice
thread. `welt tables` runs as many sweeps at once as the process has cores.
The corner's process section (``mos_tt``, ``mos_ss`` or ``mos_ff`` of
cornerMOSlv.lib or cornerMOShv.lib) and its temperature come from the
``[[corner]]`` rows of signoff/ldo.limits.toml. The resistor and capacitor
sections of a corner do not act on a lone MOS device and are only recorded.

The tables are NumPy archives, build/tables/DEVICE.CORNER.npz, and are not
committed. Each archive holds its sweep settings, the ngspice version and a
SHA-256 digest of the kit's MOS model files and psp103.osdi.

2. Devices and grids
====================

The devices, their lengths and their bias grids are listed in the table
below. Voltages are magnitudes in the device's own polarity, so a PMOS at VDS
-1.2 V sits at 1.2 V on the VDS axis, and VSB counts reverse bias of the
body.

================  ====================================  =====================  ====================================  ===================
Device            L (um)                                VGS                    VDS                                   VSB
================  ====================================  =====================  ====================================  ===================
sg13_lv_nmos      0.13 0.18 0.25 0.35 0.5 1 2           0 to 1.5 V by 25 mV    25 mV to 0.3 V (8), 0.4 to 1.5 V by   0 to 1.2 V by 0.1 V
                                                                               0.1 V
sg13_lv_pmos      0.13 0.18 0.25 0.35 0.5 1 2           0 to 1.5 V by 25 mV    as sg13_lv_nmos                       0 to 1.2 V by 0.1 V
sg13_hv_nmos      0.45 0.6 0.8 1 1.5 2 3 5              0 to 3.6 V by 25 mV    25 mV to 0.3 V (8), 0.4 to 1 V by     0 to 1.5 V by
                                                                               0.1 V, 1.2 to 3.6 V by 0.2 V          0.125 V, 1.75 to
                                                                                                                     3.5 V by 0.25 V,
                                                                                                                     3.6 V
sg13_hv_pmos      0.4 0.5 0.7 1 1.5 2 3 5               0 to 3.6 V by 25 mV    as sg13_hv_nmos                       as sg13_hv_nmos
================  ====================================  =====================  ====================================  ===================

The low VDS points are 25, 50, 75, 100, 150, 200, 250 and 300 mV. The HV
grid reaches 3.6 V on every axis, the highest input of the specification.

3. Outputs
==========

Each grid point carries the outputs below, per unit width where a width
applies. A/m equals uA/um and F/m equals 1e9 fF/um. The model's operating
point reports gate overlap and drain junction capacitance apart from the
intrinsic values, and the table adds them back, because a Cgd without overlap
is a hundred times too small in saturation.

==========  ======  ==============================================================
Output      Unit    Definition, from the PSP operating-point values
==========  ======  ==============================================================
id_w        A/m     channel current ``ids`` over W
gm_id       1/V     ``gm`` over ``ids``
gds_id      1/V     ``gds`` over ``ids``
gmb_id      1/V     ``gmb`` over ``ids``
cgg_w       F/m     (``cgg`` + ``cgsol`` + ``cgdol`` + ``lp_cgbov``) over W
cgd_w       F/m     (``cgd`` + ``cgdol``) over W
cgs_w       F/m     (``cgs`` + ``cgsol``) over W
cdb_w       F/m     (``cdd`` - ``cgd`` + ``cjd``) over W
vth         V       ``vth``
ileak_w     A/m     (``ide`` - ``ids``) over W, the drain current that the channel
                    does not carry (junction, gate-induced drain leakage, impact
                    ionisation)
==========  ======  ==============================================================

``cgd_w`` and ``cdb_w`` split the drain's total capacitance, with the other
terminals at ac ground, into its part to the gate and its part to source and
body. ``lp_cgbov`` is the gate-to-body overlap, a bias-independent instance
value that the operating point does not list (zero for the HV PMOS, 0.27 fF
for an HV NMOS of 2 um by 1 um).

The channel current is used rather than the drain terminal current, because
it rises along VGS everywhere. The terminal current does not. In the
ss_cold_min sweep of the LV PMOS at L 0.13 um it is a few femtoamperes
negative at 0.5 V to 1 V of VSB, 25 mV to 50 mV of VDS and VGS near 0.1 V. In
the tt_nom sweep of the HV PMOS at L 0.4 um it falls at first as VGS rises
from 0 with 2.4 V or more of VDS. The drain terminal current is ``id_w +
ileak_w``. The model's ``gm`` is the slope of the whole drain current, so
where leakage dominates (below about 1e-6 A/m) ``gm_id`` can be negative or
above the weak-inversion limit. ``gm_id`` times the channel current returns
the model's ``gm`` exactly. The junction values hold for a single finger of
2 um with both diffusions unshared, so a multi-finger device with shared
drains has less ``cdb_w`` than the table gives.

4. Lookups
==========

``welt.tables.load(device, corner)`` reads an archive. ``Table.lookup(L,
VDS, VSB, vgs=...)`` or ``Table.lookup(L, VDS, VSB, id_w=...)`` returns every
output at one point. Voltages and currents are in SPICE signs, so a PMOS
takes negative VGS, VDS and ID/W, and a VSB of opposite sign to VDS is
forward bias. ``vgs``, ``id_w``, ``vth`` and ``ileak_w`` come back in the
same signs. The lookup interpolates the log of the channel current and every other
output linearly over VGS, over VSB and over log VDS. L is never interpolated,
and a lookup accepts only the listed lengths. In a trial of the check that
drew lengths between the listed ones, threshold roll-off put conducting
points up to 24 % off in ID (LV PMOS near L 0.16 um).

A point outside the grid raises ``TableRangeError``. Its message names the
point, the grid's lengths and voltage ranges, and, for a lookup by current,
the range of currents at that L, VDS and VSB.
``Table.lookup_many`` takes arrays of points and returns arrays, with a
``valid`` mask. Points outside the grid are marked invalid and their outputs
are NaN, so the optimiser can score such a candidate infeasible. A missing
archive, one that is not a readable NumPy archive, one whose settings, shape
or values do not fit the device, and one built with other kit model files,
another ngspice, another width or polarity raise ``TableError``.

5. Accuracy against ngspice
===========================

``welt tables --check`` holds the tables to direct operating points. For each
device and corner it draws 50 points with a fixed seed, uniform over the VGS,
VDS and VSB ranges and over the listed lengths, so every point lies off the
voltage grid. One ngspice run places 50 instances at those biases, and the
drain terminal current (from the current of the drain source), gm and gds are
compared with the lookup. The check fails if the median error of ID or gm
exceeds 2 % at any corner. A point counts as conducting above 1e-4 A/m, the
lowest density at which the plan puts Mo.

The figures below are from the ``welt tables --check`` step of ``.ci/run`` on
a clean clone, limited to two cores with ``taskset -c 0,1``, on 2026-12-24.
Each is the largest over the five corners, with the corner where it occurs.

==============  =======================  =======================  ==========================  ==========================  ==========================
Device          ID median                gm median                ID worst, conducting        gm worst, conducting        gds worst, conducting
==============  =======================  =======================  ==========================  ==========================  ==========================
sg13_lv_nmos    0.14 % (ss_cold_min)     0.08 % (ff_hot_max)      2.6 % (ss_cold_min)         2.1 % (ss_cold_min)         10.0 % (ss_hot_min)
sg13_lv_pmos    0.14 % (tt_nom)          0.12 % (tt_nom)          1.3 % (ff_cold_max)         4.6 % (ss_hot_min)          11.1 % (ff_hot_max)
sg13_hv_nmos    0.08 % (ss_cold_min)     0.08 % (ss_cold_min)     1.0 % (ff_cold_max)         1.5 % (ff_hot_max)          7.9 % (ff_cold_max)
sg13_hv_pmos    0.57 % (ss_cold_min)     0.25 % (ss_cold_min)     5.8 % (ff_cold_max)         8.3 % (ss_cold_min)         12.5 % (ff_hot_max)
==============  =======================  =======================  ==========================  ==========================  ==========================

The median of gds is at most 1.0 %. The worst conducting errors of the HV
PMOS lie at 2 V to 2.8 V of VSB, where the grid steps by 0.25 V. The worst
errors over all points are far larger (up to 100 % in ID and ten times in
gm), and every one of them lies below 1e-4 A/m, mostly at femtoamperes with
the device off. There the drain source current also carries about 1e-15 S of
conductance that the model's ``ide`` does not report, so the table and the
terminal current part for a reason the table cannot mend.

6. Hand calculation and second simulations
==========================================

The tests in tests/test_tables.py run the cases below on the typical-corner
tables. The figures quoted are lookups on the tables of the run in section 5.

Weak inversion (design review, finding 4). For the HV PMOS at L 0.5 um,
VDS -2.1 V and tt, the lookups at -3e-4 and -3e-3 A/m return VGS -0.357 V and
-0.447 V with gm/ID 25.47 /V at both. The test asserts equal gm/ID within
1 %, two VGS at least 50 mV apart, and the channel current of a direct
ngspice operating point at each returned VGS within 2 % of the asked current.

Subthreshold slope. The SG13G2 Process Specification (sections 2.4 and 2.5)
gives the subthreshold slope at 10 um by the minimum length, VDS of 0.1 V
(-0.1 V for the PMOS) and 27 C: 84 mV/dec (72 to 96) for the HV NMOS between
0.5 nA and 5 nA times W/L, and 92 mV/dec (82 to 102) for the HV PMOS between
0.1 nA and 1 nA times W/L. With n = S / (ln 10 kT/q), gm/ID in weak inversion
is 1/(n kT/q) = ln 10 / S, which is 27.4 /V (n 1.41) and 25.0 /V (n 1.54). The
tables give 28.1 /V and 26.0 /V at the geometric middle of each current range,
and slopes of 82.1 and 88.6 mV/dec between its ends. The test holds gm/ID to
the hand value within 10 % and both to the specification's window.

Capacitances. An ac run at 1 MHz drives the gate, the drain and the source of
a device in turn, with the other terminals at ac ground. Cgg comes from the
gate current with the gate driven, Cgd and Cdb from the gate and drain
currents with the drain driven, and Cgs from the gate current with the source
driven. The test does this for the HV NMOS (L 1 um) and the HV PMOS (L 0.5
um), each in saturation (VGS 1.0 V, VDS 1.2 V in magnitude) and in the triode
region (VGS 2.0 V, VDS 0.1 V), and holds all four values, with their signs,
within 1 %. The table gives the values below for W 2 um.

============  ====================  ========  ========  ========  ========
Device        Bias                  Cgg       Cgd       Cdb       Cgs
============  ====================  ========  ========  ========  ========
sg13_hv_nmos  VGS 1.0 V, VDS 1.2 V  7.462 fF  0.748 fF  0.555 fF  5.800 fF
sg13_hv_nmos  VGS 2.0 V, VDS 0.1 V  9.955 fF  4.618 fF  0.074 fF  5.000 fF
sg13_hv_pmos  VGS -1 V, VDS -1.2 V  3.749 fF  0.341 fF  0.546 fF  2.867 fF
sg13_hv_pmos  VGS -2 V, VDS -0.1 V  4.886 fF  2.285 fF  0.619 fF  2.512 fF
============  ====================  ========  ========  ========  ========

Small-signal values. For the HV NMOS at L 1 um, VGS 0.9 V, VDS 1.4 V and VSB
0.25 V, finite differences of the drain current over 2 mV steps of gate,
drain and body hold gm, gds and gmb within 3 %, 5 % and 3 %.

7. Build time and size
======================

The full set is 150 sweeps (4 devices, 5 corners, 7 or 8 lengths) and 20
archives. The times below were measured on this machine, which has 8 cores,
on 2026-12-24.

====================================================  ==================
Run                                                   Time
====================================================  ==================
``welt tables`` in ``.ci/run``, ``taskset -c 0,1``    163.8 s on 2 cores
``make tables`` with every core                       87.3 s on 8 cores
HV sweep of one length, two at once                   3 s to 4 s
LV sweep of one length, two at once                   0.5 s to 1.2 s
====================================================  ==================

With eight sweeps at once an HV sweep takes about 9 s, so the eight cores
give less than twice the throughput of two. The archives take 330 MB on disk
(28.6 MB for each HV table and 4.4 MB for each LV table, in single
precision), and the run folders keep about 10 MB of decks and ngspice output
once each sweep's data file is read and removed. The full set fits the
5-minute budget on two cores. A second ``.ci/run`` on two cores, a commit
later, took 188.4 s for the tables, so the margin is about 2 minutes. The
whole ``.ci/run`` took 3 min 57 s and 4 min 31 s in those two runs.

8. Charts
=========

``welt tables --plot`` writes the usual gm/ID charts of the HV devices at the
typical corner, at a VDS of 1.2 V in magnitude and VSB 0 V, into doc/figures.
These PNG files are generated by that command from the tables of the run in
section 5.

.. image:: figures/gmid_sg13_hv_nmos.png

.. image:: figures/gmid_sg13_hv_pmos.png

The fold at the right end of each ID/W curve is the peak of finding 4. At
L 0.5 um the HV PMOS reaches about 25.5 /V and gm/ID then falls again as the
current drops further toward leakage.
