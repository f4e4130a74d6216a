* dcline.sp  VOUT over a DC sweep of VIN from 3.6 V to 1.5 V at 10 mA

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

.param vref = 0.98

vin   vin  0 {vdd}
vref  vref 0 {vref}
iload vout 0 10m

xdut vin vout vout vref 0 ldo
* Each point of the sweep starts from the one before. The sweep starts at 3.6 V,
* where Newton converges at every corner, and so reaches the points at -40 C
* and 1.5 V, where a direct operating point can need ngspice's transient
* fallback. There is no node set.

* At ff and 1.5 V Newton needs more steps than the default, and at -40 C so do
* the gmin steps.
.options itl1=1000 itl2=200

* ----------------------------------------------------------------------------
* Measure
* ----------------------------------------------------------------------------

* The figure is the whole spread of VOUT over the sweep, per volt of the sweep.
* It is printed only when VOUT stays within 0.1 V of 1.2 V over the sweep, so
* that a run on any other solution fails.
.control
set num_threads=1
dc vin 3.6 1.5 -10m
meas dc vout_max max v(vout)
meas dc vout_min min v(vout)
let line_reg_mv_per_v = 1000 * (vout_max - vout_min) / 2.1
if vout_max - 1.2 < 0.1
  if 1.2 - vout_min < 0.1
    print line_reg_mv_per_v
  end
end
.endc

.end
