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

* controller: inputs and outputs are one vector each, listed MSB first
abin [cmp_buf ok_buf rst_buf clk_buf] [dcmp dok drst dclk] tologic
.model tologic adc_bridge in_low={0.45*vlogic} in_high={0.55*vlogic}
actrl [dcmp dok drst dclk] [dready deq dhold dcal dt4 dt3 dt2 dt1 dt0 dth] empref_ctrl
.model empref_ctrl d_cosim simulation="$ROOT/build/ctrl/empref_ctrl_cosim.so"
about [dready deq dhold dcal dt4 dt3 dt2 dt1 dt0 dth] [ready ctl_eq ctl_hold ctl_cal ctl_t4 ctl_t3 ctl_t2 ctl_t1 ctl_t0 ctl_th] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vlogic} t_rise=1n t_fall=1n
xbt4 trim4 ctl_t4 vlogic vss sg13g2_buf_1
xbt3 trim3 ctl_t3 vlogic vss sg13g2_buf_1
xbt2 trim2 ctl_t2 vlogic vss sg13g2_buf_1
xbt1 trim1 ctl_t1 vlogic vss sg13g2_buf_1
xbt0 trim0 ctl_t0 vlogic vss sg13g2_buf_1
xbth trimh ctl_th vlogic vss sg13g2_buf_1
xbcal cal ctl_cal vlogic vss sg13g2_buf_1
xbhold hold ctl_hold vlogic vss sg13g2_buf_1
xbeq eq ctl_eq vlogic vss sg13g2_buf_1

xdut vdd vss vlogic vref trim4 trim3 trim2 trim1 trim0 trimh cal hold eq cmp ok empref
cload vref 0 10p
