* model bench, transistors: the supply's transfer to V_REF at mid code, then the offset at the
* OTA's inputs and V_REF at codes 15, 16 and 17, all at 27 C with the loop closed
.include $ROOT/benches/static.inc

.control
op
ac dec 10 10 1meg
let transfer_re = real(v(vref) / v(vdd))
let transfer_im = imag(v(vref) / v(vdd))
wrdata model_psrr.txt transfer_re transfer_im

* the offset as the OTA's own, the negative of inp less inn in the closed loop
foreach code 15 16 17
  let c = $code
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
  reset
  op
  let x_mv = 1000 * (v(xdut.xloop.inn) - v(xdut.xloop.inp))
  let vref_v = v(vref)
  echo "point code = $code x_mv = $&x_mv vref_v = $&vref_v"
end
.endc
.end
