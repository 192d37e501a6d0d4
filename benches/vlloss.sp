* empref vlloss: the logic rail removed in the middle of the offset search
.param ramp_us=10 run_us=300 vlogic_off_us=95
.include $ROOT/benches/powerup.inc
* TC code +63 from the chip: its lines are high from the end of the settle state, so the loss of
* the logic rail must clear them too, and V_REF returns to its untrimmed value
* (after the rig, whose own default it replaces)
.param tccode=63

* The lsup latches flip while vlogic falls through their threshold, and at reltol=1e-3 and 5e-4
* the time step collapsed there at tt and fast_hot, so this deck keeps 1e-4.
.options reltol=1e-4
.save v(vref) v(hold) v(cal) v(vlogic)
.save v(xdut.calh) v(xdut.holdh) v(xdut.eqh) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0) v(xdut.th)
.save v(xdut.ts) v(xdut.tm5) v(xdut.tm4) v(xdut.tm3) v(xdut.tm2) v(xdut.tm1) v(xdut.tm0)

.control
let ramp = @vramp[dc] * 1u
let tstop = ramp + @vrun[dc] * 1u
tran 500n $&tstop
let half = @vlog[dc] / 2

* V_REF at mid code before the search, and the lines when vlogic falls
meas tran t_hold when v(hold)=$&half rise=1
let pre_from = t_hold - 3u
let pre_to = t_hold - 0.5u
meas tran vref_pre avg v(vref) from=$&pre_from to=$&pre_to
meas tran t_off when v(vlogic)=$&half fall=1
let before_off = t_off - 1u
meas tran cal_at_loss find v(xdut.calh) at=$&before_off
meas tran hold_at_loss find v(xdut.holdh) at=$&before_off

* after: every shifted line low (mid code, loop closed, TC code 0) and V_REF back at its mid-code
* value
let tlast = tstop - 1u
let lines_high = 0
foreach line xdut.calh xdut.holdh xdut.eqh xdut.t4 xdut.t3 xdut.t2 xdut.t1 xdut.t0 xdut.th xdut.ts xdut.tm5 xdut.tm4 xdut.tm3 xdut.tm2 xdut.tm1 xdut.tm0
  meas tran level find v($line) at=$&tlast
  if level > @vsupval[dc] / 2
    let lines_high = lines_high + 1
  end
end
echo lines_high = $&lines_high
meas tran vref_end find v(vref) at=$&tlast
let vref_shift_mv = abs(vref_end - vref_pre) * 1e3
echo vref_shift_mv = $&vref_shift_mv

let drift_from = tstop - 100u
meas tran drift_top max v(vref) from=$&drift_from to=$&tstop
meas tran drift_bottom min v(vref) from=$&drift_from to=$&tstop
let vref_drift_mv = (drift_top - drift_bottom) * 1e3
echo vref_drift_mv = $&vref_drift_mv
.endc
