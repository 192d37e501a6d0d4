* trimstep: input-referred trim step of the OTA in a closed loop, over the span, bit by bit and against 27 C

.include $ROOT/cells/ota_pair.spice
.include $ROOT/cells/trimdac.spice
.include $ROOT/cells/ota.spice

* supply, bias and start-up
* The supply rises from 0 V, so the bias comes up through its start-up as in the IP.
.param ramp=5u
vsup supply 0 pwl(0 0 {ramp} {vdd})
rsup supply vdd 10
.include $ROOT/benches/rails.inc

* controls through 1k with 10 ns edges
* After 100 us for power-up the code steps through one window each: 16 (mid), each bit alone
* from it (17, 18, 20, 24, and 0 with t4 high, the MSB line being active low), then 31, then
* mid code with the half bit. Each window starts from the last one's state.
.param lead=100u window=100u edge=10n
.csparam lead={lead}
.csparam window={window}
.csparam supply_v={vdd}
vcal cal 0 0
veq eq 0 0
vt0 t0src 0 pwl(0 0 {lead+window} 0 {lead+window+edge} {vdd} {lead+2*window} {vdd}
+ {lead+2*window+edge} 0 {lead+6*window} 0 {lead+6*window+edge} {vdd} {lead+7*window} {vdd}
+ {lead+7*window+edge} 0)
vt1 t1src 0 pwl(0 0 {lead+2*window} 0 {lead+2*window+edge} {vdd} {lead+3*window} {vdd}
+ {lead+3*window+edge} 0 {lead+6*window} 0 {lead+6*window+edge} {vdd} {lead+7*window} {vdd}
+ {lead+7*window+edge} 0)
vt2 t2src 0 pwl(0 0 {lead+3*window} 0 {lead+3*window+edge} {vdd} {lead+4*window} {vdd}
+ {lead+4*window+edge} 0 {lead+6*window} 0 {lead+6*window+edge} {vdd} {lead+7*window} {vdd}
+ {lead+7*window+edge} 0)
vt3 t3src 0 pwl(0 0 {lead+4*window} 0 {lead+4*window+edge} {vdd} {lead+5*window} {vdd}
+ {lead+5*window+edge} 0 {lead+6*window} 0 {lead+6*window+edge} {vdd} {lead+7*window} {vdd}
+ {lead+7*window+edge} 0)
vt4 t4src 0 pwl(0 0 {lead+5*window} 0 {lead+5*window+edge} {vdd} {lead+6*window} {vdd}
+ {lead+6*window+edge} 0)
rt4 t4src t4 1k
rt3 t3src t3 1k
rt2 t2src t2 1k
rt1 t1src t1 1k
rt0 t0src t0 1k
vth thsrc 0 pwl(0 0 {lead+7*window} 0 {lead+7*window+edge} {vdd})
rth thsrc th 1k

* follower with gain 2, loaded like the core
* inp sits at the core's common mode so the pair runs at its own operating point. The output
* is the node that start-up kicks, as vref is in the IP.
vcm cm 0 0.6
rcm cm inp 1k
xdut vdd 0 inp inn vref vref pb pz nz cal eq t4 t3 t2 t1 t0 th ota
rtop vref inn 1Meg
rbottom inn 0 1Meg
rload vref 0 330k
cload vref 0 10p

* operating-point hints for the 27 C reference
* Without them some operating points end in a pseudo-transient with I_Z still rising (a step of
* 0.85 mV at tt and 0 C). A false state shows as a large drift, and the 27 C runs compare the
* operating points with their own transient.
.nodeset v(pb)={vdd-0.82} v(pz)={vdd-0.84} v(np)=0.68 v(nz)=0.66 v(xbias.qb)=0.63 v(vref)=1.2
.nodeset v(xstart.run)={vdd}

.control
save v(inn) v(inp) v(vdd) v(pb) v(pz) v(np) v(nz)
let tstop = lead + 8 * window
* Every figure is a settled value. Steps are held to 100 ns: with up to 1 us between the code's
* edges, Newton stalled at the bias HBT a few ns into an edge (time step too small) in 5 of 20
* edge timings at tt and 27 C, and in one corner of a planted fault's copy (doc/failures.md).
tran 1u $&tstop 0 100n
let error = v(inn) - v(inp)

* error at the end of each window, and its drift over the last fifth
* The bias rails are sampled there too, since the code's edges kick them for a few us. They must
* sit still from the first window's last fifth on.
set drift_max = 0
set rail_move_max = 0
let settled = 0 * vector(4)
set slot = 0
foreach code 16 17 18 20 24 0 31 half
  let t_end = lead + ($slot + 1) * window - 0.5u
  let t_late = lead + ($slot + 0.8) * window
  meas tran error_end find error at=$&t_end > /dev/null
  meas tran error_late find error at=$&t_late > /dev/null
  set error{$code} = $&error_end
  let drift = 1e6 * abs(error_end - error_late)
  if drift > $drift_max
    set drift_max = $&drift
  end
  set index = 0
  foreach rail pb pz np nz
    meas tran rail_late find v($rail) at=$&t_late > /dev/null
    meas tran rail_end find v($rail) at=$&t_end > /dev/null
    if $slot = 0
      let settled[$index] = rail_late
    end
    let rail_move = 1000 * max(abs(rail_late - settled[$index]), abs(rail_end - settled[$index]))
    if rail_move > $rail_move_max
      set rail_move_max = $&rail_move
    end
    let index = $index + 1
    set index = $&index
  end
  let slot = $slot + 1
  set slot = $&slot
end
echo "trim_drift_uv = $drift_max"

* the bias must run, not sit in its zero state
let t_settled = lead + 0.8 * window
let gate_drive = v(vdd) - v(pb)
meas tran gate_low min gate_drive from=$&t_settled to=$&tstop > /dev/null
echo "bias_pb_vsg_min_v = $&gate_low"
echo "bias_rail_move_mv = $rail_move_max"

* average step over the span
let trim_step = 1000 * ($error31 - $error0) / 31
let trim_mid = 1000 * $error16
echo "trim_step_mv = $&trim_step"
echo "trim_mid_mv = $&trim_mid"

* each bit against its binary weight, and the half bit against half a step, in LSB of the
* average step
let bit_steps = vector(6)
let bit_steps[0] = 1000 * ($error17 - $error16)
let bit_steps[1] = 1000 * ($error18 - $error16)
let bit_steps[2] = 1000 * ($error20 - $error16)
let bit_steps[3] = 1000 * ($error24 - $error16)
let bit_steps[4] = 1000 * ($error16 - $error0)
let bit_steps[5] = 1000 * ($errorhalf - $error16)
let weights = 2^vector(6)
let weights[5] = 0.5
let bit_errors = abs(bit_steps - weights * trim_step) / trim_step
foreach bit 0 1 2 3 4
  let bit_step = bit_steps[$bit]
  echo "trim_bit{$bit}_mv = $&bit_step"
end
let bit_step = bit_steps[5]
echo "trim_bith_mv = $&bit_step"
let trim_bit_error = vecmax(bit_errors)
echo "trim_bit_error_lsb = $&trim_bit_error"

* the step at 27 C from two operating points, against this run's transient step
set step_run = $&trim_step
alter vsup dc = $&supply_v
alter vth dc = 0
alter vt4 dc = $&supply_v
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
option temp = 27
op
let error_low = v(inn) - v(inp)
set error_low = $&error_low
alter vt4 dc = 0
alter vt3 dc = $&supply_v
alter vt2 dc = $&supply_v
alter vt1 dc = $&supply_v
alter vt0 dc = $&supply_v
op
let room_step = 1000 * (v(inn) - v(inp) - $error_low) / 31
echo "trim_step_27c_mv = $&room_step"
let step_drift = 100 * abs($step_run / room_step - 1)
echo "trim_step_drift_pct = $&step_drift"
.endc

.end
