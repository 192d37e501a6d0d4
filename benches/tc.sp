* empref temperature coefficient: V_REF from -40 to 125 C at the reset state (mid code)
.include $ROOT/benches/static.inc

.control
dc temp -40 125 5
wrdata tc.txt v(vref)
.endc
