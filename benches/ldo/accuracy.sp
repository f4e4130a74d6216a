* accuracy.sp  VOUT against its window at VIN 1.5 V and 10 mA

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

.param vref = 0.98

vin   vin  0 {vdd}
vref  vref 0 {vref}
iload vout 0 {iload}

xdut vin vout vout vref 0 ldo
.nodeset v(vout) = 1.2

* The self-biased reference needs more Newton steps than the default at ff, 1.5 V.
.options itl1=1000

* ----------------------------------------------------------------------------
* Measure
* ----------------------------------------------------------------------------

.control
set num_threads=1
op
let vout_v = v(vout)
let in_window = 0
if vout_v ge 1.176
  if vout_v le 1.224
    let in_window = 1
  end
end
print vout_v
print in_window
.endc

.end
