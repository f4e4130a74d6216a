* ring.sp  Small load steps at a point of the loop grid

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

.param vref = 0.98
.param iload = 1m
.param cload = 0

vin   vin  0 {vdd}
vref  vref 0 {vref}
cload vout 0 {cload}

* 10 % up at 1 us and back at 11 us, each in 10 ns. At no load the step is
* 5 uA. Each edge has 10 us to decay, so that a loop of 20 degrees at no load,
* which still decays within about 8 us, is judged and fails.
.param istep = {iload > 0 ? 0.1 * iload : 5u}
iload vout 0 pwl(0 {iload} 1u {iload} 1.01u {iload+istep} 11u {iload+istep} 11.01u {iload})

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

* The largest step is 2 ns, a tenth of a period at the 50 MHz of the fastest
* inner loop. VOUT is written at every time point the solver takes, and the
* figure is computed from that file by the bench's post script.
.control
set num_threads=1
* Where Newton, gmin and source stepping all fail (ss_cold_min), ngspice falls
* back to a transient operating point. Its default of 10 us leaves the buffer
* gate still charging there, so it runs for 200 us.
optran 1 1 1 100n 200u 0
set wr_singlescale
set wr_vecnames
tran 1n 21u 0 2n
wrdata ring.txt v(vout)
.endc

.end
