.. ===========================================================================
.. ldo_pass.rst  Datasheet of the regulator's power stage
.. ===========================================================================

==========================================
ldo_pass: pass device with sense device
==========================================

1. Design
=========

``ldo_pass`` holds the pass device Mo of the regulator and its sense device
MS. Both are ``sg13_hv_pmos`` fingers of 2.2 um at L 0.5 um, with common gate
and source. Mo has 1400 fingers (3.08 mm) and MS has 8 (17.6 um), so the sense
ratio N = W(Mo)/W(MS) is 175. These are the finger counts of the regulator's
starting design (Welt: loop model of the DCF regulator, section 2.3). When the
drain of MS is held at the potential of VOUT, MS carries Io/N in saturation
and in the triode region alike.

The drain current of the schematic's Mo at VIN 1.5 V, VOUT 1.2 V and the gate
at 0.35 V is given in the table below. It was printed by
``signoff sim signoff/ldo.toml pass_drive --schematic --at vdd=1.5`` on
24 December 2026 at commit e76fd31.

===========  ==========  ===========
Corner       Mo current  Per width
===========  ==========  ===========
tt_nom       25.28 mA    8.21 uA/um
ss_cold_min  18.41 mA    5.98 uA/um
ss_hot_min   21.16 mA    6.87 uA/um
ff_hot_max   31.38 mA    10.19 uA/um
ff_cold_max  32.62 mA    10.59 uA/um
===========  ==========  ===========

At this bias the cold ss corner needs at least 1.67 mm for 10 mA. The 3.08 mm
of Mo carries 18.41 mA there, 84 % more. The 2.2 um finger gives about 6 % more current per width than
the 10 um finger of the plan's estimate (5.65 uA/um), because of the
narrow-width effect. The extra width lifts the gate voltage that Mo needs in
dropout, which widens the VREF window of the error amplifier. At 1.5 V and
10 mA the extracted gate sits at 0.466 V (ss_cold_min) and 0.561 V
(ss_hot_min) (``vg_v`` of the pass_ratio runs in section 4).

2. Ports
========

The ports are listed in the table below, in the order of the schematic.

=====  =========  ===============================================  ==========
Port   Direction  Function                                         Layer
=====  =========  ===============================================  ==========
VIN    supply     Common source of Mo and MS, and their NWell      Metal5
VG     input      Common gate                                      Metal2
VOUT   output     Drain of Mo                                      Metal5
VSNS   output     Drain of MS                                      Metal2
VSS    ground     Substrate ring                                   Metal1
=====  =========  ===============================================  ==========

3. Layout
=========

The layout is drawn by ``design/ldo/ldo_pass.py`` on the primitives of
``welt/layout`` and written to ``build/gds/ldo_pass.gds``. It measures
82.65 um by 57.18 um, or 4725.9 um2 (``ldo_pass.area_um2`` of the sign-off run
in section 4).

The array has 16 rows of 88 fingers. The rows come in eight mirrored pairs
that share one gate strap, so every row starts and ends on a source strip and
every drain strip serves two fingers. MS is made of four drain strips, at
drain 14 and drain 29 of rows 5 and 10 (counted from 0). Rows 5 and 10 mirror
each other about the centre of the array, and so do drains 14 and 29 about the
centre of a row, so the four strips form a cross-quad whose centroid is the
centre of the array. Their fingers face in both directions, as those of Mo do.
Each MS strip leaves its row through the gap between two pairs on a Metal1
track that reaches a Metal2 collector at the right edge.

Every strip column carries a 0.5 um Metal2 line over all rows. Drain lines
rise into the VOUT band at the top and source lines fall into the VIN band at
the bottom. Both bands are 6 um of Metal3, Metal4 and Metal5 stacked, so 10 mA
loads them to under a third of the 2 mA/um limit of section 2.15 of the SG13G2
Process Specification. The ports VIN and VOUT are labelled at the middle of
their bands. An NWell tie ring and a tie strip between the fourth and fifth
pairs serve the 20 um of rule LU.a. Measured on the GDS of commit e76fd31 with
``klayout.db`` (the P+ active of the array against the tie actives grown until
they cover it), the farthest P+ lies about 10.9 um from a tie. A P+ substrate
ring surrounds the NWell. Extraction finds 1150 fF and 8199 resistors of
wiring (``ldo_pass.wiring_fF`` of the sign-off run in section 4).

4. Results after extraction
===========================

The figures in this section are from one ``signoff run signoff/ldo.toml -v``
on 24 December 2026 at commit e76fd31, with the views rebuilt by
``make views`` from that commit. DRC was clean with no waiver, LVS matched
2 devices and 5 ports, and extraction (Magic, resistance and capacitance)
passed. The verdict was SIGNOFF OPEN, with only the regulator's rows on the
pending list. Mismatch was not simulated.

The extracted drive and ratio error are given in the table below
(``build/signoff/ldo/spec/values.csv`` of that run). The ratio error is
\|I(MS)/I(Mo) x N - 1\| at 10 mA with the drain of MS held at VOUT, at VIN
1.5 V (triode) and 3.3 V (saturation).

===========  ================  ===================  ===================
Corner       Drive at 1.5 V    Ratio error, triode  Ratio error, sat.
===========  ================  ===================  ===================
tt_nom       24.75 mA          0.029 %              0.0093 %
ss_cold_min  18.10 mA          0.022 %              0.0100 %
ss_hot_min   20.80 mA          0.047 %              0.0079 %
ff_hot_max   30.58 mA          0.043 %              0.0081 %
ff_cold_max  31.74 mA          0.019 %              0.0104 %
===========  ================  ===================  ===================

The rows of the configuration ask for at least 10 mA of drive and at most
2 % of ratio error at every corner. Extraction costs 1.7 % of drive at
ss_cold_min (18.41 mA on the schematic, 18.10 mA after). On the schematic the
ratio error is at most 0.0004 % in triode and 0.0027 % in saturation
(``signoff sim signoff/ldo.toml pass_ratio --schematic --at vdd=1.5,3.3``,
same day and commit). At DC the extracted netlist differs from the schematic
only by its wiring resistance, so the extracted error is set by the wiring
drop of Mo's 10 mA, which MS does not carry.

As a hand calculation, 8 of the 1408 drawn fingers belong to MS, so
I(MS)/I(Mo) should be 8/1400 = 0.0057143. The extracted pass_ratio run at
tt_nom and 3.3 V printed ratio = 0.0057138. The test
``tests/test_ldo_pass.py::test_sense_ratio_from_drawn_fingers`` counts the
fingers beside the MS strips in the GDS,
``test_drawn_fingers_follow_the_sizing`` holds those counts to
``mo_fingers`` and ``ms_fingers`` of the design description, and
``test_ratio_matches_drawn_fingers_in_saturation`` holds the schematic's
simulated ratio to 8/1400 within 0.5 %.

5. Run time
===========

The sign-off run of section 4 was restricted to 2 of the machine's 8 cores
with ``taskset -c 6,7``. Other jobs shared the machine during the run. The
wall and CPU times were taken with ``/usr/bin/time`` and the check times from
``build/signoff/ldo/report.json``. They are given in the table below.

=======  ==========  ========  ======  =====  ===========  ======
Cores    Wall time   CPU time  DRC     LVS    Extraction   Spec
=======  ==========  ========  ======  =====  ===========  ======
2        51.7 s      94.9 s    11.1 s  2.0 s  10.6 s       51.0 s
=======  ==========  ========  ======  =====  ===========  ======

Each of the 15 bench runs took 0.9 s to 1.2 s of ngspice CPU time when
repeated alone from its folder on one core. No run on 8 cores, on a clean
clone or through ``bash .ci/run`` was made for this array.
