* model bench, transistors: V_REF against the TC trim code from -40 to 125 C in 5 C steps, with
* the core's dVBE (node b less e8, the drop on R1), at codes -63, -48, -32, -16, 0, 16, 32, 48, 63
* The fit takes codes 0, +-32 and +-63; codes +-16 and +-48 judge the model.
.include $ROOT/benches/static.inc

* Each code is its own operating point from scratch, since a step of the code flips level
* shifters, and the direct Newton attempt, which never converged here, is skipped.
.option noopiter

* Each sweep starts at 125 C and runs down to -40 C. At large negative codes the core has a
* second state, V_REF near 0.74 V and the supply near 30 uA, where Q1 carries little more than
* the sinks leave it: from scratch at 27 C, codes -56 and -63 landed there or did not converge.
* Above about 60 C that state was gone, and the sweep down from 125 C stays on the working one;
* where both converged, it agreed with sweeps out from 27 C to 0.1 uV. It also needs one
* operating point a code instead of two. The fit rejects a run whose V_REF does not rise with the
* code at every temperature. The reset before each code clears the last code's solution.
.control
set wr_singlescale
foreach code -63 -48 -32 -16 0 16 32 48 63
  alterparam tccode = $code
  reset
  dc temp 125 -40 -5
  let tccode = 0 * v(vref) + $code
  let dvbe = v(xdut.xloop.b) - v(xdut.xloop.e8)
  wrdata model_tctrim.txt v(vref) tccode dvbe
  set appendwrite
end
.endc
.end
