* psrr.sp  Rejection of VIN ripple at VOUT, SENSE tied to VOUT

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

.param vref = 0.98

vin   vin  0 dc {vdd} ac 1
vref  vref 0 {vref}
iload vout 0 {iload}
cload vout 0 {cload}

xdut vin vout vout vref 0 ldo

* There is no node set.
* At ff and 1.5 V Newton needs more steps than the default, and at -40 C so do
* the gmin steps.
* A shunt of 10 Tohm from every node to ground lets Newton find the operating
* point at ss_cold_min, where the dip detector's nodes rest at nanoamperes. It
* draws at most 0.4 pA a node.
.options itl1=1000 itl2=200 rshunt=1e13

* ----------------------------------------------------------------------------
* Measure
* ----------------------------------------------------------------------------

* The figures are printed only when the operating point regulates, with VOUT
* within 0.1 V of 1.2 V, so that a run on any other solution fails.
.control
set num_threads=1
* Where Newton, gmin and source stepping all fail (ss_cold_min), ngspice falls
* back to a transient operating point. Its default of 10 us leaves the buffer
* gate still charging there, so it runs for 200 us.
optran 1 1 1 100n 200u 0
op
ac dec 20 1k 100meg
let rejection_db = -db(v(vout))
meas ac rejection_100k find rejection_db at=100k
meas ac rejection_10m find rejection_db at=10meg
let psrr_100k_db = rejection_100k
let psrr_10m_db = rejection_10m
if abs(op1.vout - 1.2) < 0.1
  print psrr_100k_db
  print psrr_10m_db
end
.endc

.end
