* dcline.sp  VOUT over a DC sweep of VIN from 1.5 V to 3.6 V at 10 mA

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

.param vref = 0.98

vin   vin  0 {vdd}
vref  vref 0 {vref}
iload vout 0 10m

xdut vin vout vout vref 0 ldo
.nodeset v(vout) = 1.2

* The self-biased reference needs more Newton steps than the default at ff, 1.5 V.
.options itl1=1000

* ----------------------------------------------------------------------------
* Measure
* ----------------------------------------------------------------------------

* The figure is the whole spread of VOUT over the sweep, per volt of the sweep.
.control
set num_threads=1
dc vin 1.5 3.6 10m
meas dc vout_max max v(vout)
meas dc vout_min min v(vout)
let line_reg_mv_per_v = 1000 * (vout_max - vout_min) / 2.1
print line_reg_mv_per_v
.endc

.end
