* cmpdecide: OTA as the calibration comparator, decisions at +-0.2 mV after a railed opposite one

.include $ROOT/cells/ota_pair.spice
.include $ROOT/cells/trimdac.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/calsw.spice

.param search=1 trip=0

* supply, bias and start-up
* Each run powers up from 0 V, so the bias comes up through its start-up as in the IP.
.param ramp=5u
.csparam half={vdd/2}
vsup supply 0 pwl(0 0 {ramp} {vdd})
rsup supply vdd 10
.include $ROOT/benches/rails.inc

* timing
* The four rails charge the 3.7 pF hold caps of the OTA and calsw through their own diodes,
* which took 45 us at slow_cold before I_Z settled. cal samples them at 100 us, and the first
* trial follows 24 us later, as in the controller's open step.
.param calrise=100u
.param first={calrise+24u}
.csparam calrise={calrise}
.csparam first={first}

* controls through 1k with 10 ns edges: hold throughout, cal from calrise, mid code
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
veqshape eqshape 0 pwl(0 0 {first} 0 {first+10n} 1 {first+1u} 1 {first+1.01u} 0
+ {first+6u} 0 {first+6.01u} 1 {first+7u} 1 {first+7.01u} 0
+ {first+12u} 0 {first+12.01u} 1 {first+13u} 1 {first+13.01u} 0)
beq eqsrc 0 v=v(vdd)*v(eqshape)*(1-search)
req eqsrc eq 1k

* input: a slow ramp up and down to find the trip point, then, relative to it, railed low,
* +0.2 mV, railed high and -0.2 mV, one trial of six microseconds each
vramp ramp 0 pwl(0 -8m {first} -8m {first+300u} 8m {first+600u} -8m)
vdecide decide 0 pwl(0 -16m {first} -16m {first+10n} 0.2m {first+6u} 0.2m {first+6.01u} 16m
+ {first+12u} 16m {first+12.01u} -0.2m)
vcm cm 0 0.6
rcm cm inn 1k
bin drive 0 v=v(cm)+trip+search*v(ramp)+(1-search)*v(decide)
rin drive inp 1k

* the OTA with its switches, vref loaded like the core and held by ihold
xdut vdd 0 inp inn out vref pb pz nz cal eq t4 t3 t2 t1 t0 th ota
xsw vdd 0 cm cm swinp swinn out vref pb pz np nz cal hold calsw
rcore vref 0 380k
cref vref 0 10p

.control
save v(out) v(ramp) v(vdd) v(pb) v(pz) v(np) v(nz)
set level = $&half
set gate_drive_min = 10
set rail_move_max = 0

* trip point, the mean of the two ramps' crossings, then the decisions
let sample_from = calrise - 20u
let sample_at = calrise - 0.1u
foreach search 1 0
  if $search = 0
    alterparam search=0
    alterparam trip=$&trip_point
    reset
    let tstop = first + 18u
    tran 10n $&tstop
  else
    let tstop = first + 600u
    tran 20n $&tstop
  end

  * The bias must run, and each rail must have settled when cal samples it: no move over the
  * 20 us before, nor from then to the end of the run. Cal's edge itself kicks the rails by
  * several mV for a few ns, which the samples leave out.
  let gate_drive = v(vdd) - v(pb)
  meas tran gate_low min gate_drive from=$&sample_from to=$&tstop > /dev/null
  if gate_low < $gate_drive_min
    set gate_drive_min = $&gate_low
  end
  let t_end = tstop - 0.1u
  foreach rail pb pz np nz
    meas tran rail_early find v($rail) at=$&sample_from > /dev/null
    meas tran rail_sampled find v($rail) at=$&sample_at > /dev/null
    meas tran rail_end find v($rail) at=$&t_end > /dev/null
    let rail_move = 1000 * max(abs(rail_sampled - rail_early), abs(rail_end - rail_sampled))
    if rail_move > $rail_move_max
      set rail_move_max = $&rail_move
    end
  end

  if $search = 1
    let ramp_turn = first + 300u
    meas tran t_up when v(out)=$level rise=1 from=$&first to=$&ramp_turn
    meas tran t_down when v(out)=$level fall=1 from=$&ramp_turn to=$&tstop
    meas tran v_up find v(ramp) at=t_up
    meas tran v_down find v(ramp) at=t_down
    let trip_point = (v_up + v_down) / 2
    let trip_mv = 1000 * trip_point
    echo "cmp_trip_mv = $&trip_mv"
  end
end

* decisions at +0.2 mV by 6 us into the trials and at -0.2 mV by 18 us
let rise_from = first
let rise_by = first + 6u
let fall_from = first + 12u
let fall_by = first + 18u
let t_rise = rise_by
let t_fall = fall_by
meas tran t_rise when v(out)=$level cross=last from=$&rise_from to=$&rise_by
meas tran t_fall when v(out)=$level cross=last from=$&fall_from to=$&fall_by
let high_at = first + 4u
let low_at = first + 16u
meas tran out_high find v(out) at=$&high_at
meas tran out_low find v(out) at=$&low_at
let right = (out_high gt $level) * (out_low lt $level)
let slower = 1e6 * max(t_rise - rise_from, t_fall - fall_from)
echo "cmp_ok = $&right"
echo "cmp_t_us = $&slower"

echo "bias_pb_vsg_min_v = $gate_drive_min"
echo "bias_rail_move_mv = $rail_move_max"
.endc

.end
