* empref static rig: supplies through their source resistance, the controller's lines held at
* their reset state (mid code, loop closed), 10 pF on V_REF
.include $ROOT/cells/ota.spice
.include $ROOT/cells/refloop.spice
.include $ROOT/cells/empref.spice

* ac 1 serves the PSRR bench
vsup vsupply 0 {vdd} ac 1
rsup vsupply vdd 10
vlog vlogic_src 0 {vlogic}
rlog vlogic_src vlogic 10
vgnd vss 0 0

* controller's lines at their reset state, through the buffers' output resistance
rt4 trim4 vss 1k
rt3 trim3 vss 1k
rt2 trim2 vss 1k
rt1 trim1 vss 1k
rt0 trim0 vss 1k
rcal cal vss 1k
rhold hold vss 1k
req eq vss 1k
rcmp cmp vss 1meg
rok ok vss 1meg

xdut vdd vss vlogic vref trim4 trim3 trim2 trim1 trim0 cal hold eq cmp ok empref
cload vref 0 10p
