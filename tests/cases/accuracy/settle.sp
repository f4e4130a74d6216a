* settle.sp  VOUT after power-up and a slow load ramp, for one mismatch sample

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

.param vref = 0.98

* The load waits until VIN has settled, so the ideal sink cannot pull VOUT
* below ground while the regulator starts.
vin   vin  0 pwl(0 0 10u {vdd})
vref  vref 0 {vref}
iload vout 0 pwl(0 0 20u 0 30u {iload})

xdut vin vout vout vref 0 ldo

* ----------------------------------------------------------------------------
* Measure
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 10n 200u 0 100n
meas tran vout_100u find v(vout) at=100u
meas tran vout_200u find v(vout) at=200u
print vout_100u
print vout_200u
.endc

.end
