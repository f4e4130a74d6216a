* soa.sp  Device terminal voltages over load, load step and start-up

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

.param vref = 0.98
.param cload = 0

* VIN and VREF are {vdd} and {vref} times the ramp and the rise, which are
* held at 1 until the start-ups, where they follow startup.sp.
vramp ramp 0 pwl(0 1 10u 1)
vrise rise 0 pwl(0 1 21u 1)
bvin  vin  0 v = {vdd} * v(ramp)
bvref vref 0 v = {vref} * v(rise)
cload vout 0 {cload}

* Load of the DC sweep and the step, 0.1 mA to 10 mA and back as in step.sp
iload vout 0 pwl(0 0.1m 2u 0.1m 2.1u 10m 6u 10m 6.1u 0.1m)

* 120 ohm load of the second start-up, switched in by vheavy. It is written
* as a current in proportion to VOUT, as in startup.sp.
vheavy heavy 0 0
bheavy vout  0 i = v(vout) * v(heavy) / 120

xdut vin vout vout vref 0 ldo

* The sweep starts from a direct operating point at no load, which needs
* ngspice's gmin stepping and lands on the state that the start-up settles to.
* There is no node set.
.options itl1=1000 itl2=200

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

* Every node of benches/ldo/soa_terminals.txt is written after each analysis,
* and the figures are computed from those files by the bench's post script.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set terminals = ( v(vin) v(vout) v(vref) v(xdut.gate) v(xdut.vsns)
+ v(xdut.xcore.diode) v(xdut.xcore.fb) v(xdut.xcore.ib) v(xdut.xcore.nb) v(xdut.xcore.pb)
+ v(xdut.xcore.sg) v(xdut.xcore.tail) v(xdut.xcore.xamp.mirror)
+ v(xdut.xcore.xbias.nr) v(xdut.xcore.xbias.su)
+ v(xdut.xcore.xbuffer.buf) v(xdut.xcore.xbuffer.buf2) v(xdut.xcore.xbuffer.xb)
+ v(xdut.xcore.xclamp.k1) v(xdut.xcore.xclamp.k2) v(xdut.xcore.xclamp.k3)
+ v(xdut.xcore.xdip.dipd) v(xdut.xcore.xdip.dipl) v(xdut.xcore.xdip.dipm)
+ v(xdut.xcore.xdip.dipp) v(xdut.xcore.xdip.dips)
+ v(xdut.xcore.xidle.pf) v(xdut.xcore.xidle.bufr) )

* DC load sweep
dc iload 0 10m 0.1m
wrdata soa_dc.txt $terminals

* Load step
tran 0.1n 10u 0 1n
wrdata soa_step.txt $terminals

* Start-up at no load
alter @vramp[pwl] = [ 0 0 10u 1 ]
alter @iload[pwl] = [ 0 0 80u 0 ]
tran 1n 80u 0 10n
wrdata soa_startup.txt $terminals

* Start-up at no load with VREF late
alter @vrise[pwl] = [ 0 0 20u 0 21u 1 ]
tran 1n 80u 0 10n
wrdata soa_late.txt $terminals

* Start-up into 120 ohm
alter @vrise[pwl] = [ 0 1 21u 1 ]
alter vheavy dc = 1
tran 1n 80u 0 10n
wrdata soa_loaded.txt $terminals
.endc

.end
