* loop.sp  Stand-in loop figures from the at-values and one kit NMOS

.param vdd = 3.3
.param iload = 1m
.param cload = 0

vin  vin 0 {vdd}
rsup vin out 10k
xdut out 0 ldo

.csparam iload = {iload}
.csparam cload = {cload}

.control
op
let vgs = v(out)
let pm_deg = 40 + 30 * vgs - 1500 * iload + 1.5e11 * cload
let ugf_hz = 2e6 * vgs + 1e9 * iload
let gain_db = 60 - 100 * iload
print pm_deg
print ugf_hz
print gain_db
.endc

.end
