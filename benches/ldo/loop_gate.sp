* loop_gate.sp  Loop gain of the regulator opened at the gates of Mo and MS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

.param vref = 0.98

vin   vin  0 {vdd}
vref  vref 0 {vref}
iload vout 0 {iload}
cload vout 0 {cload}

* Tian's probe: vprobe in series from the amplifier output to the gates of Mo
* and MS, iprobe into the gates. SENSE is tied to VOUT.
vprobe pass gate dc 0 ac 1
iprobe 0 pass dc 0 ac 0

xdut vin vout vout vref 0 gate pass ldo_open

* There is no node set.
* At ff and 1.5 V Newton needs more steps than the default, and at -40 C so do
* the gmin steps.
* A shunt of 10 Tohm from every node to ground lets Newton find the operating
* point at ss_cold_min, where the dip detector's nodes rest at nanoamperes. It
* draws at most 0.4 pA a node.
.options itl1=1000 itl2=200 rshunt=1e13

* ----------------------------------------------------------------------------
* Measure
* ----------------------------------------------------------------------------

* The margin is the least over the first and the last downward crossing.
* The figures are printed only when the operating point regulates, with VOUT
* within 0.1 V of 1.2 V, so that a run on any other solution fails.
.control
set num_threads=1
* Where Newton, gmin and source stepping all fail (ss_cold_min), ngspice falls
* back to a transient operating point. Its default of 10 us leaves the buffer
* gate still charging there, so it runs for 200 us.
optran 1 1 1 100n 200u 0
op
ac dec 40 1 1g
let voltage_gain = -v(gate)/v(pass)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 1g
let current_gain = i(vprobe)/(1 - i(vprobe))
let loop = (ac1.voltage_gain*current_gain - 1)/(ac1.voltage_gain + current_gain + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_first when loop_db=0 fall=1
meas ac ugf_last when loop_db=0 fall=last
meas ac phase_first find loop_deg at=ugf_first
meas ac phase_last find loop_deg at=ugf_last
meas ac gain_low find loop_db at=1
let pm_deg = 180 + min(phase_first, phase_last)
let ugf_hz = ugf_last
let gain_db = gain_low
if abs(op1.vout - 1.2) < 0.1
  print pm_deg
  print ugf_hz
  print gain_db
end
.endc

.end
