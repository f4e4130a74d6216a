* pass_drive.sp  Mo drain current at 0.3 V dropout

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

.param vdd = 1.5
.param dropout = 0.3
.param gate = 0.35

vin   vin  0 {vdd}
vout  vout 0 {vdd - dropout}
vsns  vsns 0 {vdd - dropout}
vg    vg   0 {gate}
vss   vss  0 0

xdut vin vg vout vsns vss ldo_pass

* ----------------------------------------------------------------------------
* Measure
* ----------------------------------------------------------------------------

.control
op
let id_ma = 1000 * i(vout)
print id_ma
.endc

.end
