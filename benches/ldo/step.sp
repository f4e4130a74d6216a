* step.sp  Load step of 0.1 mA to 10 mA and back

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

.param vref = 0.98
.param cload = 0

vin   vin  0 {vdd}
vref  vref 0 {vref}
cload vout 0 {cload}

* 0.1 mA to 2 us, ramp to 10 mA in 100 ns, hold to 6 us, ramp back in 100 ns
iload vout 0 pwl(0 0.1m 2u 0.1m 2.1u 10m 6u 10m 6.1u 0.1m)

xdut vin vout vout vref 0 ldo

* There is no node set.
* At ff and 1.5 V Newton needs more steps than the default, and at -40 C so do
* the gmin steps.
* A shunt of 10 Tohm from every node to ground lets Newton find the operating
* point at ss_cold_min, where the dip detector's nodes rest at nanoamperes. It
* draws at most 0.4 pA a node.
.options itl1=1000 itl2=200 rshunt=1e13

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

* VOUT is written at every time point the solver takes, and the figures are
* computed from that file by the bench's post script.
.control
set num_threads=1
* Where Newton, gmin and source stepping all fail (ss_cold_min), ngspice falls
* back to a transient operating point. Its default of 10 us leaves the buffer
* gate still charging there, so it runs for 200 us.
optran 1 1 1 100n 200u 0
set wr_singlescale
set wr_vecnames
tran 0.1n 10u 0 1n
wrdata step.txt v(vout)
.endc

.end
