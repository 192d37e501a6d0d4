* model bench, transistors: V_REF and the supply current from -40 to 125 C in 1 C steps at mid
* code, the loop closed; the sweep runs out from 27 C both ways, as in bench tc
.include $ROOT/benches/static.inc

.control
dc temp 27 -40 -1
let supply_ua = -1e6 * i(vsup)
wrdata model_temp.txt v(vref) supply_ua
set appendwrite
dc temp 27 125 1
let supply_ua = -1e6 * i(vsup)
wrdata model_temp.txt v(vref) supply_ua
.endc
.end
