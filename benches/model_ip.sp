* model bench, transistors: the supply's transfer to V_REF at mid code, then the offset at the
* OTA's inputs and V_REF at half-step codes 30, 32 and 34, all at 27 C with the loop closed
.include $ROOT/benches/static.inc

.control
op
ac dec 10 10 1meg
let transfer_re = real(v(vref) / v(vdd))
let transfer_im = imag(v(vref) / v(vdd))
wrdata model_psrr.txt transfer_re transfer_im

* the offset as the OTA's own, the negative of inp less inn in the closed loop
foreach code 30 32 34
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
  let x_mv = 1000 * (v(xdut.xloop.inn) - v(xdut.xloop.inp))
  let vref_v = v(vref)
  echo "point code = $code x_mv = $&x_mv vref_v = $&vref_v"
end
.endc
.end
