* model bench, Verilog-A model: the conditions of the transistor runs, with the fitted model in
* place of the IP (its parameters in model_params.spice, written by the fit into the run folder)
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
rcal cal vss 1k
rhold hold vss 1k
req eq vss 1k
rcmp cmp vss 1meg
rok ok vss 1meg

ndut vdd vss vlogic vref trim4 trim3 trim2 trim1 trim0 trimh cal hold eq cmp ok empref_fit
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
.endc
.end
