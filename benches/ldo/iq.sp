* iq.sp  Current drawn from VIN at no load

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

.param vref = 0.98

vref  vref 0 {vref}

* VIN walks down from 3.6 V to the supply along a DC path.
vpath path 0 0
bvin  vin  0 v = {vdd} + (3.6 - {vdd}) * (1 - v(path))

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

* A path that ends away from regulation is dropped and the point is solved
* afresh at the supply. At 3.6 V the models also solve with VOUT above VIN, a
* state no power-up reaches, and a path that starts there carries it down to
* the supply (ss_hot_min, mismatch seed 191, 10 mA: VOUT 1.97 V at VIN 1.5 V).
* The figures are printed only when the path reached the supply and the result
* regulates, with VOUT within 0.1 V of 1.2 V, so that a run on any other
* solution fails.
.control
set num_threads=1
dc vpath 0 1 25m
let last = length(v(vout)) - 1
let reached = v(path)[last]
let current = i(bvin)
let iq_ua = -1e6 * current[last]
let vout_v = v(vout)[last]
if abs(vout_v - 1.2) ge 0.1
  reset
  alter vpath dc = 1
  op
  let reached = v(path)
  let iq_ua = -1e6 * i(bvin)
  let vout_v = v(vout)
end
if reached > 0.999999
  if abs(vout_v - 1.2) < 0.1
    print iq_ua
    print vout_v
  end
end
.endc

.end
