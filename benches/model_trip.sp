* model bench, transistors: the calibration comparator's trip at mid code, with the rig of bench
* cmpdecide: the OTA with its switches, cal high, and a slow input ramp up and back down
.include $ROOT/cells/ota_pair.spice
.include $ROOT/cells/trimdac.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/calsw.spice

* supply, bias and start-up
.param ramp=5u
vsup supply 0 pwl(0 0 {ramp} {vdd})
rsup supply vdd 10
.include $ROOT/benches/rails.inc

* hold throughout, cal from 100 us once the rails have settled, mid code, eq low
.param calrise=100u first=124u span=150u
vcalshape calshape 0 pwl(0 0 {calrise} 0 {calrise+10n} 1)
bcal calsrc 0 v=v(vdd)*v(calshape)
rcal calsrc cal 1k
bhold holdsrc 0 v=v(vdd)
rhold holdsrc hold 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
rth th 0 1k
req eq 0 1k

* input from -3 to +3 mV and back, 0.04 mV a microsecond
vramp ramp 0 pwl(0 -3m {first} -3m {first+span} 3m {first+2*span} -3m)
vcm cm 0 0.6
rcm cm inn 1k
bin drive 0 v=v(cm)+v(ramp)
rin drive inp 1k

xdut vdd 0 inp inn out vref pb pz nz cal eq t4 t3 t2 t1 t0 th ota
xsw vdd 0 cm cm swinp swinn out vref pb pz np nz cal hold calsw
rcore vref 0 380k
cref vref 0 10p

.control
save v(out) v(ramp) v(vdd)
let first = 124u
let span = 150u
let tstop = first + 2 * span
tran 20n $&tstop
let t_last = tstop - 1u
meas tran vdd_end find v(vdd) at=$&t_last
let level = vdd_end / 2
let turn = first + span
meas tran t_up when v(out)=$&level rise=1 from=$&first to=$&turn
meas tran t_down when v(out)=$&level fall=1 from=$&turn to=$&tstop
meas tran v_up find v(ramp) at=t_up
meas tran v_down find v(ramp) at=t_down
let trip_mv = 500 * (v_up + v_down)
let width_mv = 1000 * (v_up - v_down)
echo "point trip_mv = $&trip_mv width_mv = $&width_mv"
.endc
.end
