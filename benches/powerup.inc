* empref power-up rig: supply ramp, logic rail, 1 MHz clock, controller in d_cosim behind the
* kit's standard cells on vlogic, 10 pF on V_REF
.include $ROOT/cells/ota.spice
.include $ROOT/cells/refloop.spice
.include $ROOT/cells/empref.spice

* supplies through their source resistance
* conditions, read back by the measures
vramp ramp_us_value 0 {ramp_us}
vrun run_us_value 0 {run_us}
vsupval vdd_value 0 {vdd}
vsup vsupply 0 pwl(0 0 {ramp_us*1u} {vdd})
rsup vsupply vdd 10
* vlogic_off_us removes the logic rail at that time (bench vlloss); the others never do
vlog vlogic_src 0 dc {vlogic} pwl(0 {vlogic} {vlogic_off_us*1u} {vlogic} {vlogic_off_us*1u+1u} 0)
rlog vlogic_src vlogic 10
vgnd vss 0 0

* A power-up is settling and one slow search, so its tolerance is looser than the static
* benches'. Its figures agree with reltol=1e-4 (doc/calibration.md) at less of the CPU time.
* The kit's HBT model stalls the time step in a few per cent of runs at any tolerance; a stall
* is reproducible, and each deck that includes this rig keeps a setting at which all of its
* runs went through (doc/failures.md): calnom this one.
.options reltol=5e-4

* reset and clock through 1 kOhm; reset enters by a buffer on the logic rail
vrst rst_src 0 pwl(0 0 1u 0 1.02u {vlogic})
rrst rst_src rst_in 1k
xbrst rst_buf rst_in vlogic vss sg13g2_buf_1

* The clock reaches the controller straight from its source, with a pin's load. A
* transistor-level buffer on it triples the run time, and it sits between no analog block and
* the logic.
* The clock stops 200 cycles after the ramp, at least 30 us after ready. Past ready the
* controller changes no line, and here the clock reaches no analog node, while each edge costs
* the simulator about 15 time steps. The decks that read ready fail if it has not risen by
* then.
vclk clk_src 0 pulse(0 {vlogic} 0.5u 20n 20n 480n 1u {ramp_us+200})
rclk clk_src clk_buf 1k
cclk clk_buf 0 5f
xbcmp cmp_buf cmp vlogic vss sg13g2_buf_1
xbok ok_buf ok vlogic vss sg13g2_buf_1

* the TC code from the chip's non-volatile memory, static from the start: tccode is signed,
* line 6 the sign and 5 to 0 the magnitude's bits
.param tccode=0
.param tcmag={abs(tccode)}
.param tcb6={tccode < 0 ? 1 : 0}
.param tcb5={floor((tcmag + 0.5) / 32) - 2 * floor((tcmag + 0.5) / 64)}
.param tcb4={floor((tcmag + 0.5) / 16) - 2 * floor((tcmag + 0.5) / 32)}
.param tcb3={floor((tcmag + 0.5) / 8) - 2 * floor((tcmag + 0.5) / 16)}
.param tcb2={floor((tcmag + 0.5) / 4) - 2 * floor((tcmag + 0.5) / 8)}
.param tcb1={floor((tcmag + 0.5) / 2) - 2 * floor((tcmag + 0.5) / 4)}
.param tcb0={floor((tcmag + 0.5) / 1) - 2 * floor((tcmag + 0.5) / 2)}
vtcin6 tcin6 0 {vlogic * tcb6}
vtcin5 tcin5 0 {vlogic * tcb5}
vtcin4 tcin4 0 {vlogic * tcb4}
vtcin3 tcin3 0 {vlogic * tcb3}
vtcin2 tcin2 0 {vlogic * tcb2}
vtcin1 tcin1 0 {vlogic * tcb1}
vtcin0 tcin0 0 {vlogic * tcb0}

* controller: inputs and outputs are one vector each, listed MSB first
abin [tcin6 tcin5 tcin4 tcin3 tcin2 tcin1 tcin0 cmp_buf ok_buf rst_buf clk_buf] [dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 dcmp dok drst dclk] tologic
.model tologic adc_bridge in_low={0.45*vlogic} in_high={0.55*vlogic}
actrl [dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 dcmp dok drst dclk] [dtl6 dtl5 dtl4 dtl3 dtl2 dtl1 dtl0 dready deq dhold dcal dt4 dt3 dt2 dt1 dt0 dth] empref_ctrl
.model empref_ctrl d_cosim simulation="$ROOT/build/ctrl/empref_ctrl_cosim.so"
about [dtl6 dtl5 dtl4 dtl3 dtl2 dtl1 dtl0 dready deq dhold dcal dt4 dt3 dt2 dt1 dt0 dth] [ctl_tc6 ctl_tc5 ctl_tc4 ctl_tc3 ctl_tc2 ctl_tc1 ctl_tc0 ready ctl_eq ctl_hold ctl_cal ctl_t4 ctl_t3 ctl_t2 ctl_t1 ctl_t0 ctl_th] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vlogic} t_rise=1n t_fall=1n
* trim and TC lines, from the controller's buffers through rbuf during the power-up
* A deck that holds a code with the controller in reset (bench offset, after its power-up) cuts
* the buffers off (rbuf to 1g) and drives each line from vhold through rhold (1k, a buffer's
* output resistance as in the static rig).
xbt4 buf_trim4 ctl_t4 vlogic vss sg13g2_buf_1
xbt3 buf_trim3 ctl_t3 vlogic vss sg13g2_buf_1
xbt2 buf_trim2 ctl_t2 vlogic vss sg13g2_buf_1
xbt1 buf_trim1 ctl_t1 vlogic vss sg13g2_buf_1
xbt0 buf_trim0 ctl_t0 vlogic vss sg13g2_buf_1
xbth buf_trimh ctl_th vlogic vss sg13g2_buf_1
xbtc6 buf_tc6 ctl_tc6 vlogic vss sg13g2_buf_1
xbtc5 buf_tc5 ctl_tc5 vlogic vss sg13g2_buf_1
xbtc4 buf_tc4 ctl_tc4 vlogic vss sg13g2_buf_1
xbtc3 buf_tc3 ctl_tc3 vlogic vss sg13g2_buf_1
xbtc2 buf_tc2 ctl_tc2 vlogic vss sg13g2_buf_1
xbtc1 buf_tc1 ctl_tc1 vlogic vss sg13g2_buf_1
xbtc0 buf_tc0 ctl_tc0 vlogic vss sg13g2_buf_1
rbuf_trim4 buf_trim4 trim4 1
rbuf_trim3 buf_trim3 trim3 1
rbuf_trim2 buf_trim2 trim2 1
rbuf_trim1 buf_trim1 trim1 1
rbuf_trim0 buf_trim0 trim0 1
rbuf_trimh buf_trimh trimh 1
rbuf_tc6 buf_tc6 tc6 1
rbuf_tc5 buf_tc5 tc5 1
rbuf_tc4 buf_tc4 tc4 1
rbuf_tc3 buf_tc3 tc3 1
rbuf_tc2 buf_tc2 tc2 1
rbuf_tc1 buf_tc1 tc1 1
rbuf_tc0 buf_tc0 tc0 1
vhold_trim4 hold_trim4 0 0
vhold_trim3 hold_trim3 0 0
vhold_trim2 hold_trim2 0 0
vhold_trim1 hold_trim1 0 0
vhold_trim0 hold_trim0 0 0
vhold_trimh hold_trimh 0 0
vhold_tc6 hold_tc6 0 0
vhold_tc5 hold_tc5 0 0
vhold_tc4 hold_tc4 0 0
vhold_tc3 hold_tc3 0 0
vhold_tc2 hold_tc2 0 0
vhold_tc1 hold_tc1 0 0
vhold_tc0 hold_tc0 0 0
rhold_trim4 hold_trim4 trim4 1g
rhold_trim3 hold_trim3 trim3 1g
rhold_trim2 hold_trim2 trim2 1g
rhold_trim1 hold_trim1 trim1 1g
rhold_trim0 hold_trim0 trim0 1g
rhold_trimh hold_trimh trimh 1g
rhold_tc6 hold_tc6 tc6 1g
rhold_tc5 hold_tc5 tc5 1g
rhold_tc4 hold_tc4 tc4 1g
rhold_tc3 hold_tc3 tc3 1g
rhold_tc2 hold_tc2 tc2 1g
rhold_tc1 hold_tc1 tc1 1g
rhold_tc0 hold_tc0 tc0 1g
xbcal cal ctl_cal vlogic vss sg13g2_buf_1
xbhold hold ctl_hold vlogic vss sg13g2_buf_1
xbeq eq ctl_eq vlogic vss sg13g2_buf_1

xdut vdd vss vlogic vref trim4 trim3 trim2 trim1 trim0 trimh cal hold eq cmp ok tc6 tc5 tc4 tc3 tc2 tc1 tc0 empref
cload vref 0 10p
