* empref start-up: supply ramp, calibration, settling, supply current and HBT stress
.param ramp_us=10 run_us=270 vlogic_off_us=1e6
.include $ROOT/benches/powerup.inc
* This bench's own tolerance: at the rig's 5e-4 with Sparse every run goes through but each 1 ms
* ramp takes 18 to 28 minutes; at 3e-4 with the KLU solver all nine go through in about half the
* CPU time, while at 5e-4 with KLU the run at slow_cold, 125 C and 3.6 V stalled (doc/failures.md).
.options reltol=3e-4 klu
.save v(vref) v(ready) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(trimh) i(vsup) v(vdd) v(hold) v(cal)
.save v(xdut.xloop.a) v(xdut.xloop.e8) v(xdut.xloop.xcurv.cc) v(xdut.xloop.xcurv.cd) v(xdut.xloop.xbias.qc)

.control
let ramp = @vramp[dc] * 1u
let supply = @vsupval[dc]
let tstop = ramp + @vrun[dc] * 1u
tran 500n $&tstop

* the power-up waveform, for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vdd) v(vref) v(hold) v(cal) v(ready) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(trimh)

* V_REF must have settled: its drift over the last 100 us
let drift_from = tstop - 100u
meas tran drift_top max v(vref) from=$&drift_from to=$&tstop
meas tran drift_bottom min v(vref) from=$&drift_from to=$&tstop
let vref_drift_mv = (drift_top - drift_bottom) * 1e3
echo vref_drift_mv = $&vref_drift_mv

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

* every HBT's emitter is on vss, so its collector voltage is its VCE
let vce_max_v = 0
foreach collector xdut.xloop.a xdut.xloop.e8 xdut.xloop.xcurv.cc xdut.xloop.xcurv.cd xdut.xloop.xbias.qc
  let vce_node = vecmax(v($collector))
  if vce_node > vce_max_v
    let vce_max_v = vce_node
  end
end
echo vce_max_v = $&vce_max_v

* the code in half steps, mid code 32
let code = (v(trim4) lt $&half) * 32 + (v(trim3) gt $&half) * 16 + (v(trim2) gt $&half) * 8
let code = code + (v(trim1) gt $&half) * 4 + (v(trim0) gt $&half) * 2 + (v(trimh) gt $&half)
meas tran trim_code find code at=$&tlast

* peak supply current, the worst 1 us average of the run, from its charge on a 20 ns grid
let charge = integ(i(vsup))
set runplot = $curplot
setplot new
let window_time = vector(floor(tstop / 20n) + 1) * 20n
setscale window_time
let charge_grid = interpolate({$runplot}.charge)
let points = length(charge_grid)
let window_avg = (charge_grid[50,points-1] - charge_grid[0,points-51]) / 1u
let idd_peak_ua = -vecmin(window_avg) * 1e6
echo idd_peak_ua = $&idd_peak_ua
setplot $runplot
.endc
