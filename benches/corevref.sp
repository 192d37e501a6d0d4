* corevref: V_REF of the drawn core in the whole reference at mid code, -40, 27 and 125 C
.include $ROOT/cells/bias.spice
.include $ROOT/cells/startup.spice
.include $ROOT/cells/calsw.spice
.include $ROOT/cells/curv.spice
.include $ROOT/cells/ota_pair.spice
.include $ROOT/cells/trimdac.spice
.include $ROOT/cells/lsup.spice
.include $ROOT/cells/lsdn.spice
.include $ROOT/cells/vlsense.spice
.include $ROOT/benches/static.inc

* The sweeps run out from 27 C both ways, as in the tc bench, because an operating point
* solved from scratch at -40 C fails at slow_cold.
.control
save v(vref)
dc temp 27 -40 -1
let last = length(v(vref)) - 1
let warm = v(vref)[0]
let cold = v(vref)[last]
echo "vref_v = $&warm"
echo "vref_v = $&cold"
dc temp 27 125 1
let last = length(v(vref)) - 1
let hot = v(vref)[last]
echo "vref_v = $&hot"
.endc
