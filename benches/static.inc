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

* TC trim lines, through the same resistance: line 6 the sign, 5 to 0 the magnitude's bits of the
* signed code tccode. A deck that steps the code alters each line's dc value, or its pwl for a
* transient.
.param tccode=0
.param tcmag={abs(tccode)}
.param tcb6={tccode < 0 ? 1 : 0}
.param tcb5={floor((tcmag + 0.5) / 32) - 2 * floor((tcmag + 0.5) / 64)}
.param tcb4={floor((tcmag + 0.5) / 16) - 2 * floor((tcmag + 0.5) / 32)}
.param tcb3={floor((tcmag + 0.5) / 8) - 2 * floor((tcmag + 0.5) / 16)}
.param tcb2={floor((tcmag + 0.5) / 4) - 2 * floor((tcmag + 0.5) / 8)}
.param tcb1={floor((tcmag + 0.5) / 2) - 2 * floor((tcmag + 0.5) / 4)}
.param tcb0={floor((tcmag + 0.5) / 1) - 2 * floor((tcmag + 0.5) / 2)}
vtc6 tc6src vss dc {vlogic * tcb6} pwl(0 {vlogic * tcb6} 1 {vlogic * tcb6})
vtc5 tc5src vss dc {vlogic * tcb5} pwl(0 {vlogic * tcb5} 1 {vlogic * tcb5})
vtc4 tc4src vss dc {vlogic * tcb4} pwl(0 {vlogic * tcb4} 1 {vlogic * tcb4})
vtc3 tc3src vss dc {vlogic * tcb3} pwl(0 {vlogic * tcb3} 1 {vlogic * tcb3})
vtc2 tc2src vss dc {vlogic * tcb2} pwl(0 {vlogic * tcb2} 1 {vlogic * tcb2})
vtc1 tc1src vss dc {vlogic * tcb1} pwl(0 {vlogic * tcb1} 1 {vlogic * tcb1})
vtc0 tc0src vss dc {vlogic * tcb0} pwl(0 {vlogic * tcb0} 1 {vlogic * tcb0})
rtc6 tc6src tc6 1k
rtc5 tc5src tc5 1k
rtc4 tc4src tc4 1k
rtc3 tc3src tc3 1k
rtc2 tc2src tc2 1k
rtc1 tc1src tc1 1k
rtc0 tc0src tc0 1k

* the other lines at their reset state
rcal cal vss 1k
rhold hold vss 1k
req eq vss 1k
rcmp cmp vss 1meg
rok ok vss 1meg

xdut vdd vss vlogic vref trim4 trim3 trim2 trim1 trim0 trimh cal hold eq cmp ok tc6 tc5 tc4 tc3 tc2 tc1 tc0 empref
cload vref 0 10p
