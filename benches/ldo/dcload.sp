* dcload.sp  VOUT over a DC load sweep from 0 to 10 mA

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

.param vref = 0.98

vref  vref 0 {vref}

* One DC path: VIN walks down from 3.6 V to the supply at 10 mA (path 0 to 1),
* then the load falls from 10 mA to 0 (path 1 to 2).
vpath path 0 0
bvin  vin  0 v = {vdd} + (3.6 - {vdd}) * max(1 - v(path), 0)
bload vout 0 i = 10m * (1 - min(max(v(path) - 1, 0), 1))

xdut vin vout vout vref 0 ldo

* Each point of the path starts from the one before. The path starts at 3.6 V,
* where Newton converges at every corner, and so reaches the points at -40 C
* and 1.5 V, where a direct operating point can need ngspice's transient
* fallback. There is no node set.

* At ff and 1.5 V Newton needs more steps than the default, and at -40 C so do
* the gmin steps.
.options itl1=1000 itl2=200

* ----------------------------------------------------------------------------
* Measure
* ----------------------------------------------------------------------------

* The figure is the spread of VOUT over the load. It is printed only when VOUT
* stays within 0.1 V of 1.2 V there, so that a run on any other solution fails.
.control
set num_threads=1
dc vpath 0 2 5m
meas dc vout_max max v(vout) from=1 to=2
meas dc vout_min min v(vout) from=1 to=2
let load_reg_mv = 1000 * (vout_max - vout_min)
if vout_max - 1.2 < 0.1
  if 1.2 - vout_min < 0.1
    print load_reg_mv
  end
end
.endc

.end
