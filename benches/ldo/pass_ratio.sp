* pass_ratio.sp  Sense ratio error of MS against Mo at 10 mA

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

.param vdd = 3.3
.param iload = 10m
.param vtarget = 1.2
.param nsense = 175

vin   vin  0 {vdd}
vss   vss  0 0
iload vout 0 {iload}

* gate servo: the gate rises when VOUT rises, so Mo carries exactly iload
egate vg   0 vol = {'max(0, min(vdd, vdd - 1.1 + 100 * (v(vout) - vtarget)))'}

* MS drain held at the potential of Mo's drain
esense nsns 0 vout 0 1
vsense nsns vsns 0

xdut vin vg vout vsns vss ldo_pass

* The servo leaves one solution, with Mo carrying the load, and the node set
* starts Newton near it. Without it a signoff sim of this bench on 24 December
* 2026 found no operating point, ngspice's transient fallback included, at
* ss_cold_min and ss_hot_min at 3.3 V and in 26 of 300 tt_nom mismatch samples.
.nodeset v(vout) = {vtarget} v(vg) = {vdd - 1.1}
.csparam iload = {iload}
.csparam nsense = {nsense}

* ----------------------------------------------------------------------------
* Measure
* ----------------------------------------------------------------------------

.control
op
let ratio = -i(vsense) / iload
let ratio_err_pct = 100 * abs(ratio * nsense - 1)
let vg_v = v(vg)
print ratio
print ratio_err_pct
print vg_v
.endc

.end
