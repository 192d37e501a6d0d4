* model bench, transistors: the OTA's input-referred offset in a closed loop at half-step codes
* 32, 33, 0, 16, 49 and 63, each held for one window, with the rig of bench trimstep
.include $ROOT/cells/ota_pair.spice
.include $ROOT/cells/trimdac.spice
.include $ROOT/cells/ota.spice

* supply, bias and start-up
.param ramp=5u
vsup supply 0 pwl(0 0 {ramp} {vdd})
rsup supply vdd 10
.include $ROOT/benches/rails.inc

* the code steps after 100 us of power-up, one window each; the MSB line is active low
.param lead=100u window=100u edge=10n
.param w1={lead+window} w2={lead+2*window} w3={lead+3*window} w4={lead+4*window}
.param w5={lead+5*window}
vcal cal 0 0
veq eq 0 0
vt4 t4src 0 pwl(0 0 {w2} 0 {w2+edge} {vdd} {w4} {vdd} {w4+edge} 0)
vt3 t3src 0 pwl(0 0 {w3} 0 {w3+edge} {vdd})
vt2 t2src 0 pwl(0 0 {w5} 0 {w5+edge} {vdd})
vt1 t1src 0 pwl(0 0 {w5} 0 {w5+edge} {vdd})
vt0 t0src 0 pwl(0 0 {w5} 0 {w5+edge} {vdd})
vth thsrc 0 pwl(0 0 {w1} 0 {w1+edge} {vdd} {w2} {vdd} {w2+edge} 0 {w4} 0 {w4+edge} {vdd})
rt4 t4src t4 1k
rt3 t3src t3 1k
rt2 t2src t2 1k
rt1 t1src t1 1k
rt0 t0src t0 1k
rth thsrc th 1k

* follower with gain 2, loaded like the core, inp at the core's common mode
vcm cm 0 0.6
rcm cm inp 1k
xdut vdd 0 inp inn vref vref pb pz nz cal eq t4 t3 t2 t1 t0 th ota
rtop vref inn 1Meg
rbottom inn 0 1Meg
rload vref 0 330k
cload vref 0 10p

.control
save v(inn) v(inp)
let lead = 100u
let window = 100u
let tstop = lead + 6 * window
tran 100n $&tstop
let error = v(inn) - v(inp)

* the error at the end of each window, and its move over the window's last fifth
set slot = 0
foreach code 32 33 0 16 49 63
  let t_end = lead + ($slot + 1) * window - 0.5u
  let t_late = lead + ($slot + 0.8) * window
  meas tran error_end find error at=$&t_end > /dev/null
  meas tran error_late find error at=$&t_late > /dev/null
  let x_mv = 1000 * error_end
  let drift_uv = 1e6 * (error_end - error_late)
  echo "point code = $code x_mv = $&x_mv drift_uv = $&drift_uv"
  let slot = $slot + 1
  set slot = $&slot
end
.endc
.end
