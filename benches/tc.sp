* empref temperature coefficient: V_REF from -40 to 125 C at the reset state (mid code)
.include $ROOT/benches/static.inc

* The sweep runs out from 27 C both ways: an operating point found from scratch at -40 C fails
* at slow_cold, while each step from a solved neighbour converges.
.control
dc temp 27 -40 -1
wrdata tc.txt v(vref)
set appendwrite
dc temp 27 125 1
wrdata tc.txt v(vref)
.endc
