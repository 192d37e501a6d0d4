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

* trim lines through the buffers' output resistance, all low (mid code) unless a deck sets
* them; the MSB line is active low
.param line4=0 line3=0 line2=0 line1=0 line0=0 lineh=0
vt4 t4src vss {vlogic*line4}
vt3 t3src vss {vlogic*line3}
vt2 t2src vss {vlogic*line2}
vt1 t1src vss {vlogic*line1}
vt0 t0src vss {vlogic*line0}
vth thsrc vss {vlogic*lineh}
rt4 t4src trim4 1k
rt3 t3src trim3 1k
rt2 t2src trim2 1k
rt1 t1src trim1 1k
rt0 t0src trim0 1k
rth thsrc trimh 1k

* the other lines at their reset state
rcal cal vss 1k
rhold hold vss 1k
req eq vss 1k
rcmp cmp vss 1meg
rok ok vss 1meg

xdut vdd vss vlogic vref trim4 trim3 trim2 trim1 trim0 trimh cal hold eq cmp ok empref
cload vref 0 10p
