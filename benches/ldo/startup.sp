* startup.sp  Start-up from VIN at 0 V, with VREF present and with VREF late

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

.param vref = 0.98
.param iload = 0
.param cload = 0

* VIN ramps from 0 in 10 us. The late reference rises only once VIN has
* settled, as from a bias block that starts after the pad supply.
vin    vin   0 pwl(0 0 10u {vdd})
vref   vref  0 {vref}
vlate  vrefl 0 pwl(0 0 20u 0 21u {vref})

xdut  vin vout vout vref  0 ldo
xlate vin late late vrefl 0 ldo

* The load is a resistor of 1.2 V/iload, written as a current in proportion
* to VOUT so that it vanishes at zero load. An ideal current sink would pull
* VOUT far below ground while VIN is still low.
bload vout 0 i = v(vout) * {iload} / 1.2
blate late 0 i = v(late) * {iload} / 1.2
cload vout 0 {cload}
clate late 0 {cload}

* There is no node set.
.options itl1=1000 itl2=200

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

* VOUT of both starts is written at every time point the solver takes, and the
* figures are computed from that file by the bench's post script.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 80u 0 10n
wrdata startup.txt v(vout) v(late)
.endc

.end
