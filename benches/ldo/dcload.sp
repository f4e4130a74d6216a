* dcload.sp  VOUT over a DC load sweep from 0 to 10 mA

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

.param vref = 0.98

vin   vin  0 {vdd}
vref  vref 0 {vref}
iload vout 0 0

xdut vin vout vout vref 0 ldo
.nodeset v(vout) = 1.2

* The self-biased reference needs more Newton steps than the default at ff, 1.5 V.
.options itl1=1000

* ----------------------------------------------------------------------------
* Measure
* ----------------------------------------------------------------------------

.control
set num_threads=1
dc iload 0 10m 50u
meas dc vout_max max v(vout)
meas dc vout_min min v(vout)
let load_reg_mv = 1000 * (vout_max - vout_min)
print load_reg_mv
.endc

.end
