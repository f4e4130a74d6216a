* yardstick.sp  Load step with ideal pull-down laws on GATE

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include ldo.spice

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

.param vdd = 3.3
.param vref = 0.98
.param cload = 0

vin   vin  0 {vdd}
vref  vref 0 {vref}
cload vout 0 {cload}

* 0.1 mA to 2 us, ramp to 10 mA in 100 ns, hold to 6 us, ramp back in 100 ns
iload vout 0 pwl(0 0.1m 2u 0.1m 2.1u 10m 6u 10m 6.1u 0.1m)

xdut vin vout vout vref 0 ldo

.options itl1=1000 itl2=200

* ----------------------------------------------------------------------------
* Pull-down laws
* ----------------------------------------------------------------------------

.param ifixed = 0
.param irest  = 0
.param gain   = 1
.param n      = 1.3
.param ut     = {1.380649e-23 * (27 + 273.15) / 1.602176634e-19}

* REST holds VOUT of the operating point through the whole transient, with a
* time constant of 30 years.
rrest vout rest 1g
crest rest 0    1

bdip dip 0 v = max(0, v(rest) - v(vout))

* The fixed current turns on as a tanh over about 0.5 mV around a 2 mV dip,
* so that Newton sees a continuous slope at the threshold. The exponential law
* subtracts its rest current, so it draws nothing at rest. Every law is held to
* 1 mA to keep the transient finite.
bfixed xdut.gate 0 i = min(1m, {ifixed} * (1 + tanh((v(dip) - 2m) / 0.25m)) / 2)
bexp   xdut.gate 0 i = min(1m, {irest} * (exp({gain} * v(dip) / ({n} * {ut})) - 1))

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

* The case comes in as ngspice variables (-D cload=100p -D ifixed=35u
* -D irest=0 -D gain=1), which take effect at the reset.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam cload  = $cload
alterparam ifixed = $ifixed
alterparam irest  = $irest
alterparam gain   = $gain
reset
tran 0.1n 10u 0 1n
wrdata step.txt v(vout)
rusage time
.endc

.end
