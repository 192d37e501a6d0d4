* empref start-up: supply ramp, calibration, settling, supply current and HBT stress
.param ramp_us=10
.include $ROOT/benches/powerup.inc

.control
let ramp = @vramp[dc] * 1u
let supply = @vsupval[dc]
let tstop = ramp + 240u
tran 20n $&tstop

* t_start counts from the programmed ramp reaching 3.0 V, since the pin itself may never get there
let t0 = ramp * 3.0 / supply
let tlast = tstop - 1u
meas tran vref_v find v(vref) at=$&tlast
let band_lo = 0.995 * vref_v
let band_hi = 1.005 * vref_v
meas tran t_below when v(vref)=$&band_lo cross=last
meas tran v_after max v(vref) from=$&t_below to=$&tstop
let t_band = t_below
if v_after > band_hi
  meas tran t_above when v(vref)=$&band_hi cross=last
  let t_band = t_above
end
let half = @vlog[dc] / 2
meas tran t_ready when v(ready)=$&half rise=1
let t_end = t_band
if t_ready > t_band
  let t_end = t_ready
end
let t_start_us = (t_end - t0) * 1e6
if t_start_us < 0
  let t_start_us = 0
end
echo t_start_us = $&t_start_us

let tidle = tstop - 11u
meas tran idd_avg avg i(vsup) from=$&tidle to=$&tlast
let idd_ua = -idd_avg * 1e6
echo idd_ua = $&idd_ua

meas tran vce_a max v(xdut.xloop.a)
meas tran vce_e8 max v(xdut.xloop.xcore.e8)
meas tran vce_cc max v(xdut.xloop.xcurv.cc)
meas tran vce_cd max v(xdut.xloop.xcurv.cd)
let vce_max_v = vecmax(vce_a)
if vce_e8 > vce_max_v
  let vce_max_v = vce_e8
end
if vce_cc > vce_max_v
  let vce_max_v = vce_cc
end
if vce_cd > vce_max_v
  let vce_max_v = vce_cd
end
echo vce_max_v = $&vce_max_v
.endc
