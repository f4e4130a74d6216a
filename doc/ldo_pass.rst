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
and source. Mo has 1000 fingers (2.2 mm) and MS has 8 (17.6 um), so the sense
ratio N = W(Mo)/W(MS) is 125. When the drain of MS is held at the potential of
VOUT, MS carries Io/N in saturation and in the triode region alike.

The width of Mo was set from its current at 0.3 V of dropout. The figures
below are the drain current of the schematic's Mo (2.2 mm) at VIN 1.5 V, VOUT
1.2 V and the gate at 0.35 V, from
``signoff sim signoff/ldo.toml pass_drive --schematic --corner CORNER --at vdd=1.5``.

===========  ==========  ===========
Corner       Mo current  Per width
===========  ==========  ===========
tt_nom       18.06 mA    8.21 uA/um
ss_cold_min  13.15 mA    5.98 uA/um
ss_hot_min   15.12 mA    6.87 uA/um
ff_hot_max   22.42 mA    10.19 uA/um
ff_cold_max  23.30 mA    10.59 uA/um
===========  ==========  ===========

The cold ss corner needs at least 1.67 mm for 10 mA. The 2.2 um finger gives
about 6 % more current per width than the 10 um finger of the plan's estimate
(5.65 uA/um), because of the narrow-width effect. The chosen 2.2 mm leaves
30 % for wiring drop and spread, and lifts the gate voltage that Mo needs in
dropout, which widens the VREF window of the error amplifier. At 1.5 V and
10 mA the extracted gate sits at 0.406 V (ss_cold_min) and 0.479 V
(ss_hot_min) (``vg_v`` of the pass_ratio runs in section 4). Welt sets the
final width together with VREF.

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
3673.2 um2 (``ldo_pass.area_um2`` of the run in section 5).

The array has 12 rows of 84 fingers. The rows come in six mirrored pairs that
share one gate strap, so every row starts and ends on a source strip and every
drain strip serves two fingers. MS is made of four drain strips, at drain 13
and drain 28 of rows 3 and 8 (counted from 0). These form a cross-quad whose
centroid is the centre of the array. Their fingers face in both directions,
as those of Mo do. Each MS strip leaves its row through the gap between two
pairs on a Metal1 track that reaches a Metal2 collector at the right edge.

Every strip column carries a 0.5 um Metal2 line over all rows. Drain lines
rise into the VOUT band at the top and source lines fall into the VIN band at
the bottom. Both bands are 6 um of Metal3, Metal4 and Metal5 stacked, so 10 mA
loads them to under a third of the 2 mA/um limit of section 2.15 of the SG13G2
Process Specification. The ports VIN and VOUT are labelled at the middle of
their bands. An NWell tie ring and a tie strip through the middle of the
array serve the 20 um of rule LU.a. Measured on the GDS with ``klayout.db``
(the P+ active of the array against the tie actives grown until they cover
it), the farthest P+ lies about 8.2 um from a tie. A P+ substrate ring
surrounds the NWell.

4. Results after extraction
===========================

Figures below are from the extracted netlist (Magic, resistance and
capacitance), from ``signoff sim signoff/ldo.toml pass_drive --at vdd=1.5``
and ``signoff sim signoff/ldo.toml pass_ratio --at vdd=1.5,3.3``. The ratio
error is \|I(MS)/I(Mo) x N - 1\| at 10 mA with the drain of MS held at VOUT,
at VIN 1.5 V (triode) and 3.3 V (saturation).

===========  ================  ===================  ===================
Corner       Drive at 1.5 V    Ratio error, triode  Ratio error, sat.
===========  ================  ===================  ===================
tt_nom       17.80 mA          0.034 %              0.0011 %
ss_cold_min  13.00 mA          0.028 %              0.0012 %
ss_hot_min   14.94 mA          0.046 %              0.0010 %
ff_hot_max   22.02 mA          0.043 %              0.0011 %
ff_cold_max  22.87 mA          0.026 %              0.0012 %
===========  ================  ===================  ===================

The rows of the configuration ask for at least 10 mA of drive and at most
2 % of ratio error at every corner. Extraction costs 1.2 % of drive at
ss_cold_min (13.15 mA before, 13.00 mA after). The ratio error in triode
is at most 0.0002 % on the schematic
(``signoff sim signoff/ldo.toml pass_ratio --schematic --at vdd=1.5``), so
the extracted error is set by the wiring drop of Mo's 10 mA, which MS does
not carry.

As a hand calculation, 8 of the 1008 drawn fingers belong to MS, so
I(MS)/I(Mo) should be 8/1000 = 0.0080. The extracted pass_ratio run at tt_nom
and 3.3 V printed ratio = 0.0080001. The test
``tests/test_ldo_pass.py::test_sense_ratio_from_drawn_fingers`` counts the
fingers beside the MS strips in the GDS, and
``test_ratio_matches_drawn_fingers_in_saturation`` holds the schematic's
simulated ratio to 8/1000 within 0.5 %.

5. Run time
===========

One whole ``signoff run signoff/ldo.toml`` (DRC, LVS and extraction of
``ldo_pass``, 15 bench runs) was timed on a clean clone of the first commit
of the power stage, on 24 December 2026. The machine has 8 cores, and the
run was repeated restricted to 2 of them with ``taskset -c 0,1``, as in CI.
The times are given in the table below.

=======  ==========  ========  ====  ====  ===========  ====
Cores    Wall time   CPU time  DRC   LVS   Extraction   Spec
=======  ==========  ========  ====  ====  ===========  ====
8        14.1 s      72.8 s    9 s   1 s   4 s          14 s
2        33.5 s      60.5 s    11 s  2 s   6 s          33 s
=======  ==========  ========  ====  ====  ===========  ====

Each bench run took 0.7 s to 1.3 s of ngspice CPU time when repeated alone
from its folder. ``bash .ci/run`` on the same clone, with an empty HOME and
2 cores, took 50.9 s, including the virtual environment and the tests.
