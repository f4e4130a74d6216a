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

* 10 % up at 1 us and back at 6 us, each in 10 ns
iload vout 0 pwl(0 {iload} 1u {iload} 1.01u {1.1*iload} 6u {1.1*iload} 6.01u {iload})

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
set wr_singlescale
set wr_vecnames
tran 1n 11u 0 2n
wrdata ring.txt v(vout)
.endc

.end
