* cmpdecide: OTA as the calibration comparator, decisions at +-0.2 mV after a railed opposite one

.include $ROOT/cells/ota_pair.spice
.include $ROOT/cells/trimdac.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/calsw.spice

.param search=1 trip=0

* supply and bias rails
.include $ROOT/benches/rails.inc

* controls through 1k with 10 ns edges: hold throughout, cal from 2 us, mid code
* cal is low at first so that the bias held on the OTA's and calsw's own caps is sampled.
vcalshape calshape 0 pwl(0 0 2u 0 2.01u 1)
bcal calsrc 0 v=v(vdd)*v(calshape)
rcal calsrc cal 1k
bhold holdsrc 0 v=v(vdd)
rhold holdsrc hold 1k
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
veqshape eqshape 0 pwl(0 0 40u 0 40.01u 1 41u 1 41.01u 0 46u 0 46.01u 1 47u 1 47.01u 0
+ 52u 0 52.01u 1 53u 1 53.01u 0)
beq eqsrc 0 v=v(vdd)*v(eqshape)*(1-search)
req eqsrc eq 1k

* input: a slow ramp up and down to find the trip point, then, relative to it, railed low,
* +0.2 mV, railed high and -0.2 mV, one trial of six microseconds each
vramp ramp 0 pwl(0 -8m 40u -8m 340u 8m 640u -8m)
vdecide decide 0 pwl(0 -16m 40u -16m 40.01u 0.2m 46u 0.2m 46.01u 16m 52u 16m 52.01u -0.2m)
vcm cm 0 0.6
rcm cm inn 1k
bin drive 0 v=v(cm)+trip+search*v(ramp)+(1-search)*v(decide)
rin drive inp 1k

* the OTA with its switches, vref loaded like the core and held by ihold
xdut vdd 0 inp inn out vref pb pz nz cal eq t4 t3 t2 t1 t0 ota
xsw vdd 0 cm cm swinp swinn out vref pb pz np nz cal hold calsw
rcore vref 0 380k
cref vref 0 10p

.control
save v(out) v(supply) v(ramp)

* trip point, the mean of the two ramps' crossings
tran 20n 640u
let level = 0.5 * v(supply)[0]
set level = $&level
meas tran t_up when v(out)=$level rise=1 from=40u to=340u
meas tran t_down when v(out)=$level fall=1 from=340u to=640u
meas tran v_up find v(ramp) at=t_up
meas tran v_down find v(ramp) at=t_down
let trip_point = (v_up + v_down) / 2
let trip_mv = 1000 * trip_point
echo "cmp_trip_mv = $&trip_mv"

* decisions
alterparam search=0
alterparam trip=$&trip_point
reset
tran 10n 58u
let t_rise = 46u
let t_fall = 58u
meas tran t_rise when v(out)=$level cross=last from=40u to=46u
meas tran t_fall when v(out)=$level cross=last from=52u to=58u
meas tran out_high find v(out) at=44u
meas tran out_low find v(out) at=56u
let ok = (out_high gt $level) * (out_low lt $level)
let slower = 1e6 * max(t_rise - 40u, t_fall - 52u)
echo "cmp_ok = $&ok"
echo "cmp_t_us = $&slower"
.endc

.end
