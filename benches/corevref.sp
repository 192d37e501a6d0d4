* corevref: V_REF of the drawn core in the whole reference at mid code, -40, 27 and 125 C
.include $ROOT/cells/bias.spice
.include $ROOT/cells/startup.spice
.include $ROOT/cells/calsw.spice
.include $ROOT/cells/curv.spice
.include $ROOT/cells/ota_pair.spice
.include $ROOT/cells/trimdac.spice
.include $ROOT/cells/tctrim.spice
.include $ROOT/cells/lsup.spice
.include $ROOT/cells/lsdn.spice
.include $ROOT/cells/vlsense.spice
.include $ROOT/benches/static.inc

* One sweep from 125 C down to -40 C in 1 C steps, every point from its solved neighbour, as in
* the tc bench: an operating point solved from scratch at -40 C fails at slow_cold, and with the
* TC trim in the circuit one at 27 C failed at fast_hot.
.control
save v(vref)
dc temp 125 -40 -1
let warm = v(vref)[98]
let cold = v(vref)[165]
let hot = v(vref)[0]
echo "vref_v = $&warm"
echo "vref_v = $&cold"
echo "vref_v = $&hot"
.endc
