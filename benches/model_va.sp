* model bench, Verilog-A model: the conditions of the transistor runs, with the fitted model in
* place of the IP (its parameters in model_params.spice, written by the fit into the run folder)
* The TC trim lines stay at code 0 until the last loop.
.include model_params.spice

vsup vsupply 0 {vdd} ac 1
rsup vsupply vdd 10
vlog vlogic_src 0 {vlogic}
rlog vlogic_src vlogic 10
vgnd vss 0 0

.param line4=0 line3=0 line2=0 line1=0 line0=0 lineh=0
vt4 t4src vss {vlogic*line4}
vt3 t3src vss {vlogic*line3}
vt2 t2src vss {vlogic*line2}
vt1 t1src vss {vlogic*line1}
vt0 t0src vss {vlogic*line0}
vth thsrc vss {vlogic*lineh}
rt4 t4src trim4 1k
rt3 t3src trim3 1k
rt2 t2src trim2 1k
rt1 t1src trim1 1k
rt0 t0src trim0 1k
rth thsrc trimh 1k
* TC trim lines: line 6 the sign, 5 to 0 the magnitude; all low is code 0
.param tcline6=0 tcline5=0 tcline4=0 tcline3=0 tcline2=0 tcline1=0 tcline0=0
vtc6 tc6src vss {vlogic*tcline6}
vtc5 tc5src vss {vlogic*tcline5}
vtc4 tc4src vss {vlogic*tcline4}
vtc3 tc3src vss {vlogic*tcline3}
vtc2 tc2src vss {vlogic*tcline2}
vtc1 tc1src vss {vlogic*tcline1}
vtc0 tc0src vss {vlogic*tcline0}
rtc6 tc6src tc6 1k
rtc5 tc5src tc5 1k
rtc4 tc4src tc4 1k
rtc3 tc3src tc3 1k
rtc2 tc2src tc2 1k
rtc1 tc1src tc1 1k
rtc0 tc0src tc0 1k
rcal cal vss 1k
rhold hold vss 1k
req eq vss 1k
rcmp cmp vss 1meg
rok ok vss 1meg

ndut vdd vss vlogic vref trim4 trim3 trim2 trim1 trim0 trimh cal hold eq cmp ok
+ tc6 tc5 tc4 tc3 tc2 tc1 tc0 empref_fit
cload vref 0 10p

.control
op
ac dec 10 10 1meg
let transfer_re = real(v(vref) / v(vdd))
let transfer_im = imag(v(vref) / v(vdd))
wrdata model_va_psrr.txt transfer_re transfer_im

dc temp -40 125 1
let supply_ua = -1e6 * i(vsup)
wrdata model_va_temp.txt v(vref) supply_ua

* V_REF at half-step codes 16, 32 and 49 at 27 C: the model's offset acts on V_REF through its
* gain
foreach code 16 32 49
  let c = floor($code / 2)
  let lineh = $code - 2 * c
  let line4 = 1 - floor(c / 16)
  let line3 = floor(c / 8) - 2 * floor(c / 16)
  let line2 = floor(c / 4) - 2 * floor(c / 8)
  let line1 = floor(c / 2) - 2 * floor(c / 4)
  let line0 = c - 2 * floor(c / 2)
  alterparam line4 = $&line4
  alterparam line3 = $&line3
  alterparam line2 = $&line2
  alterparam line1 = $&line1
  alterparam line0 = $&line0
  alterparam lineh = $&lineh
  reset
  op
  let vref_v = v(vref)
  echo "point code = $code vref_v = $&vref_v"
end

* V_REF at TC codes -48, -16, 0, 16 and 48, at mid code, on the transistors' grid of bench
* model's TC trim run: -40 to 125 C in 5 C steps
alterparam line4 = 0
alterparam line3 = 0
alterparam line2 = 0
alterparam line1 = 0
alterparam line0 = 0
alterparam lineh = 0
set wr_singlescale
foreach code -48 -16 0 16 48
  let mag = abs($code)
  let tcline6 = $code lt 0
  let tcline5 = floor(mag / 32)
  let tcline4 = floor(mag / 16) - 2 * floor(mag / 32)
  let tcline3 = floor(mag / 8) - 2 * floor(mag / 16)
  let tcline2 = floor(mag / 4) - 2 * floor(mag / 8)
  let tcline1 = floor(mag / 2) - 2 * floor(mag / 4)
  let tcline0 = mag - 2 * floor(mag / 2)
  alterparam tcline6 = $&tcline6
  alterparam tcline5 = $&tcline5
  alterparam tcline4 = $&tcline4
  alterparam tcline3 = $&tcline3
  alterparam tcline2 = $&tcline2
  alterparam tcline1 = $&tcline1
  alterparam tcline0 = $&tcline0
  reset
  dc temp 125 -40 -5
  let tccode = 0 * v(vref) + $code
  wrdata model_va_tctrim.txt v(vref) tccode
  set appendwrite
end
.endc
.end
