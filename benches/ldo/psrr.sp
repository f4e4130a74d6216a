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
.nodeset v(vout) = 1.2

* The self-biased reference needs more Newton steps than the default at ff, 1.5 V.
.options itl1=1000

* ----------------------------------------------------------------------------
* Measure
* ----------------------------------------------------------------------------

.control
set num_threads=1
op
ac dec 20 1k 100meg
let rejection_db = -db(v(vout))
meas ac rejection_100k find rejection_db at=100k
meas ac rejection_10m find rejection_db at=10meg
let psrr_100k_db = rejection_100k
let psrr_10m_db = rejection_10m
print psrr_100k_db
print psrr_10m_db
.endc

.end
