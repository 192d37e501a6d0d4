* empref power-up with calibration: offset at the OTA's inputs before and after, V_REF, code
.include $ROOT/benches/powerup.inc
.save v(vref) v(ready) v(hold) v(cal) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(trimh)
.save v(xdut.xloop.inp) v(xdut.xloop.inn)

.control
let ramp = @vramp[dc] * 1u
let tstop = ramp + @vrun[dc] * 1u
tran 500n $&tstop
let half = @vlog[dc] / 2
let vin = v(xdut.xloop.inp) - v(xdut.xloop.inn)
meas tran t_ready when v(ready)=$&half rise=1
let ready_us = t_ready * 1e6
echo ready_us = $&ready_us

* before: closed loop at mid code, just before hold is raised
meas tran t_hold when v(hold)=$&half rise=1
let pre_from = t_hold - 3u
let pre_to = t_hold - 0.5u
meas tran vin_pre avg vin from=$&pre_from to=$&pre_to
let precal_mv = vin_pre * 1e3
echo precal_mv = $&precal_mv
meas tran vref_precal_v avg v(vref) from=$&pre_from to=$&pre_to

* after: closed loop at the calibrated code
let post_from = tstop - 6u
let post_to = tstop - 1u
meas tran vin_post avg vin from=$&post_from to=$&post_to
let cal_abs_mv = abs(vin_post) * 1e3
echo cal_abs_mv = $&cal_abs_mv
let residual_mv = vin_post * 1e3
echo residual_mv = $&residual_mv
meas tran vref_v find v(vref) at=$&post_to

* V_REF must have settled: its drift over the last 100 us
let drift_from = tstop - 100u
meas tran drift_top max v(vref) from=$&drift_from to=$&tstop
meas tran drift_bottom min v(vref) from=$&drift_from to=$&tstop
let vref_drift_mv = (drift_top - drift_bottom) * 1e3
echo vref_drift_mv = $&vref_drift_mv

* the least V_REF once cal falls and the loop closes again
meas tran t_close when v(cal)=$&half fall=1
meas tran vref_close_min_v min v(vref) from=$&t_close to=$&tstop

* the code in half steps, mid code 32
let code = (v(trim4) lt $&half) * 32 + (v(trim3) gt $&half) * 16 + (v(trim2) gt $&half) * 8
let code = code + (v(trim1) gt $&half) * 4 + (v(trim0) gt $&half) * 2 + (v(trimh) gt $&half)
meas tran trim_code find code at=$&post_to
.endc
