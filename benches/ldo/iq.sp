* iq.sp  Current drawn from VIN at no load

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

.param vref = 0.98

vin   vin  0 {vdd}
vref  vref 0 {vref}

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
let iq_ua = -1e6 * i(vin)
let vout_v = v(vout)
print iq_ua
print vout_v
.endc

.end
