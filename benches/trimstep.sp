* trimstep: input-referred trim step of the OTA in a closed loop

.include $ROOT/cells/ota_pair.spice
.include $ROOT/cells/trimdac.spice
.include $ROOT/cells/ota.spice

* supply and bias rails
.include $ROOT/benches/rails.inc

* controls, mid code, cal low
vcal cal 0 0
veq eq 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* follower with gain 2, loaded like the core
* inp sits at the core's common mode so the pair runs at its own operating point.
vcm cm 0 0.6
rcm cm inp 1k
xdut vdd 0 inp inn out out pb pz nz cal eq t4 t3 t2 t1 t0 ota
rtop out inn 1Meg
rbottom inn 0 1Meg
rload out 0 330k
cload out 0 10p

.control
op
let error = v(inn) - v(inp)
set error_mid = $&error
let high = v(supply)
set level = $&high

alter vt4 dc=$level
op
let error = v(inn) - v(inp)
set error_low = $&error

alter vt4 dc=0
alter vt3 dc=$level
alter vt2 dc=$level
alter vt1 dc=$level
alter vt0 dc=$level
op
let error = v(inn) - v(inp)
set error_high = $&error

let trim_step = 1000 * ($error_high - $error_low) / 31
let trim_mid = 1000 * $error_mid
echo "trim_step_mv = $&trim_step"
echo "trim_mid_mv = $&trim_mid"
.endc

.end
