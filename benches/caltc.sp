* empref calibrated TC: the controller's code from one power-up, held while V_REF is swept
.param ramp_us=10 run_us=170
.include $ROOT/cells/ota.spice
.include $ROOT/cells/refloop.spice
.include $ROOT/cells/empref.spice

* supplies through their source resistance
* The ramp is for the power-up; the sweeps take the dc values.
vramp ramp_us_value 0 {ramp_us}
vrun run_us_value 0 {run_us}
vsup vsupply 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
rsup vsupply vdd 10
vlog vlogic_src 0 dc {vlogic}
rlog vlogic_src vlogic 10
vgnd vss 0 0

* reset, clock and controller as in the power-up benches
vrst rst_src 0 pwl(0 0 1u 0 1.02u {vlogic})
rrst rst_src rst_in 1k
xbrst rst_buf rst_in vlogic vss sg13g2_buf_1
vclk clk_src 0 pulse(0 {vlogic} 0.5u 5n 5n 495n 1u)
rclk clk_src clk_buf 1k
cclk clk_buf 0 5f
xbcmp cmp_buf cmp vlogic vss sg13g2_buf_1
xbok ok_buf ok vlogic vss sg13g2_buf_1

* the TC code held at 0: this bench is the record of the untrimmed part
vtcin tcin 0 0
abin [tcin tcin tcin tcin tcin tcin tcin cmp_buf ok_buf rst_buf clk_buf] [dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 dcmp dok drst dclk] tologic
.model tologic adc_bridge in_low={0.45*vlogic} in_high={0.55*vlogic}
actrl [dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 dcmp dok drst dclk] [dtl6 dtl5 dtl4 dtl3 dtl2 dtl1 dtl0 dready deq dhold dcal dt4 dt3 dt2 dt1 dt0 dth] empref_ctrl
.model empref_ctrl d_cosim simulation="$ROOT/build/ctrl/empref_ctrl_cosim.so"
about [dtl6 dtl5 dtl4 dtl3 dtl2 dtl1 dtl0 dready deq dhold dcal dt4 dt3 dt2 dt1 dt0 dth] [tc6 tc5 tc4 tc3 tc2 tc1 tc0 ready ctl_eq ctl_hold ctl_cal ctl_t4 ctl_t3 ctl_t2 ctl_t1 ctl_t0 ctl_th] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vlogic} t_rise=1n t_fall=1n
xbcal cal ctl_cal vlogic vss sg13g2_buf_1
xbhold hold ctl_hold vlogic vss sg13g2_buf_1
xbeq eq ctl_eq vlogic vss sg13g2_buf_1

* trim lines, from the controller's buffers through rbuf during the power-up
* For the sweeps the controller sits in reset, so the buffers are cut off and each line is held
* at the found code by vcode through rcode (1k, a buffer's output resistance as in the static rig).
xbt4 buf4 ctl_t4 vlogic vss sg13g2_buf_1
xbt3 buf3 ctl_t3 vlogic vss sg13g2_buf_1
xbt2 buf2 ctl_t2 vlogic vss sg13g2_buf_1
xbt1 buf1 ctl_t1 vlogic vss sg13g2_buf_1
xbt0 buf0 ctl_t0 vlogic vss sg13g2_buf_1
xbth bufh ctl_th vlogic vss sg13g2_buf_1
rbuf4 buf4 trim4 1
rbuf3 buf3 trim3 1
rbuf2 buf2 trim2 1
rbuf1 buf1 trim1 1
rbuf0 buf0 trim0 1
rbufh bufh trimh 1
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vcodeh codeh 0 0
rcode4 code4 trim4 1g
rcode3 code3 trim3 1g
rcode2 code2 trim2 1g
rcode1 code1 trim1 1g
rcode0 code0 trim0 1g
rcodeh codeh trimh 1g

xdut vdd vss vlogic vref trim4 trim3 trim2 trim1 trim0 trimh cal hold eq cmp ok tc6 tc5 tc4 tc3 tc2 tc1 tc0 empref
cload vref 0 10p

.save v(vref) v(ready) v(hold) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(trimh)

.control
let ramp = @vramp[dc] * 1u
let tstop = ramp + @vrun[dc] * 1u
let vlogic = @vlog[dc]
let half = vlogic / 2

* calibration: one power-up with the controller
tran 500n $&tstop
meas tran t_ready when v(ready)=$&half rise=1
let ready_us = t_ready * 1e6
echo ready_us = $&ready_us
meas tran t_hold when v(hold)=$&half rise=1
let pre_from = t_hold - 3u
let pre_to = t_hold - 0.5u
meas tran vref_pre avg v(vref) from=$&pre_from to=$&pre_to
let tlast = tstop - 1u
meas tran vref_end find v(vref) at=$&tlast
meas tran line4 find v(trim4) at=$&tlast
meas tran line3 find v(trim3) at=$&tlast
meas tran line2 find v(trim2) at=$&tlast
meas tran line1 find v(trim1) at=$&tlast
meas tran line0 find v(trim0) at=$&tlast
meas tran lineh find v(trimh) at=$&tlast
let code = (line4 lt half) * 32 + (line3 gt half) * 16 + (line2 gt half) * 8
let code = code + (line1 gt half) * 4 + (line0 gt half) * 2 + (lineh gt half)
echo trim_code = $&code

* vectors stay with their plot, so what the later analyses need is kept in variables
let level = (line4 gt half) * vlogic
set level4 = $&level
let level = (line3 gt half) * vlogic
set level3 = $&level
let level = (line2 gt half) * vlogic
set level2 = $&level
let level = (line1 gt half) * vlogic
set level1 = $&level
let level = (line0 gt half) * vlogic
set level0 = $&level
let level = (lineh gt half) * vlogic
set levelh = $&level
set vref_tran_pre = $&vref_pre
set vref_tran_end = $&vref_end

* A dc sweep straight after the transient landed in a false state (1.38 V at 27 C, nominal
* part), so the circuit is reset first. The mismatch stays.
reset

* the lines taken over from the buffers
alter rbuf4 = 1g
alter rbuf3 = 1g
alter rbuf2 = 1g
alter rbuf1 = 1g
alter rbuf0 = 1g
alter rbufh = 1g
alter rcode4 = 1k
alter rcode3 = 1k
alter rcode2 = 1k
alter rcode1 = 1k
alter rcode0 = 1k
alter rcodeh = 1k

* before calibration: mid code, all lines low
op
let vref_uncal_v = v(vref)
echo vref_uncal_v = $&vref_uncal_v
let pre_error_mv = abs(vref_uncal_v - $vref_tran_pre) * 1e3
echo pre_error_mv = $&pre_error_mv
set pre_error_mv = $&pre_error_mv

* the found code held
alter vcode4 dc = $level4
alter vcode3 dc = $level3
alter vcode2 dc = $level2
alter vcode1 dc = $level1
alter vcode0 dc = $level0
alter vcodeh dc = $levelh
op
let vref_cal_v = v(vref)
echo vref_cal_v = $&vref_cal_v
let end_error_mv = abs(vref_cal_v - $vref_tran_end) * 1e3
echo end_error_mv = $&end_error_mv

* A false state from scratch would lie tens of mV away from the transient's, so the sweep is only
* written where both operating points agree with it within 2 mV.
if end_error_mv > 2 or $pre_error_mv > 2
  echo caltc: operating point off the transient, no sweep
else
  dc temp 27 -40 -1
  wrdata tc.txt v(vref)
  set appendwrite
  dc temp 27 125 1
  wrdata tc.txt v(vref)
end
.endc
