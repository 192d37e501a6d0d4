* controller alone in d_cosim: ok cycled while the clock is stopped
* clock runs to 170 us (search done, ready), stops until 230 us; ok falls at 180 us and
* returns at 190 us; the clock resumes at 230 us and a new search must run
* TC code on tc[6:0]: 1010011 (83, sign and magnitude 19) from the start, stepped at 175 us with
* the clock stopped to its complement 0101100 (44). Settle ends at 45.5 us and again at 271.5 us;
* tcl must be low before, equal tc after, and low at once when ok falls.
vclkrun clk_run 0 pulse(0 1.2 0.5u 5n 5n 495n 1u)
bclk clk 0 v = (time < 170u || time > 230u) ? v(clk_run) : 0
vrst rst 0 pwl(0 0 1u 0 1.01u 1.2)
vok ok 0 pwl(0 0 3u 0 3.01u 1.2 180u 1.2 180.01u 0 190u 0 190.01u 1.2)
vcmp cmp 0 0
vtca tca 0 pwl(0 1.2 175u 1.2 175.01u 0)
vtcb tcb 0 pwl(0 0 175u 0 175.01u 1.2)
abin [tca tcb tca tcb tcb tca tca cmp ok rst clk] [dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 dcmp dok drst dclk] tologic
.model tologic adc_bridge in_low=0.5 in_high=0.7
actrl [dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 dcmp dok drst dclk]
+ [dtl6 dtl5 dtl4 dtl3 dtl2 dtl1 dtl0 dready deq dhold dcal dt4 dt3 dt2 dt1 dt0 dth] ctrl
.model ctrl d_cosim simulation="../build/ctrl/empref_ctrl_cosim.so"
about [dtl6 dtl5 dtl4 dtl3 dtl2 dtl1 dtl0 dready dhold dcal dt4]
+ [tcl6 tcl5 tcl4 tcl3 tcl2 tcl1 tcl0 ready hold cal t4] fromlogic
.model fromlogic dac_bridge out_low=0 out_high=1.2
rready ready 0 1meg
rhold hold 0 1meg
rcal cal 0 1meg
rt4 t4 0 1meg
* the TC code on the tcl lines, as a number
btcl tclcode 0 v = (64*v(tcl6) + 32*v(tcl5) + 16*v(tcl4) + 8*v(tcl3) + 4*v(tcl2) + 2*v(tcl1) + v(tcl0)) / 1.2
.control
tran 0.1u 420u
meas tran ready_first find v(ready) at=169u
meas tran ready_stopped find v(ready) at=185u
meas tran ready_back find v(ready) at=229u
meas tran t4_stopped find v(t4) at=185u
meas tran hold_again when v(hold)=0.6 rise=2
meas tran ready_again when v(ready)=0.6 rise=2
* tcl in reset (ok low), in the last half cycle of each settle, and after it
meas tran tcl_reset find v(tclcode) at=2u
meas tran tcl_settle find v(tclcode) at=45u
meas tran tcl_settle_again find v(tclcode) at=271u
meas tran tcl_held find v(tclcode) at=46u
meas tran tcl_ready find v(tclcode) at=169u
meas tran tcl_stepped find v(tclcode) at=177u
meas tran tcl_held_again find v(tclcode) at=272u
meas tran tcl_ready_again find v(tclcode) at=419u
* tcl with the clock stopped: just after ok falls, and with ok back before the clock returns
meas tran tcl_stopped find v(tclcode) at=180.1u
meas tran tcl_back find v(tclcode) at=229u

* the same conditions as tests/test_ctrl.py, counted for the sign-off row ok_cycle
let failures = 0
if ready_first < 1.1
  let failures = failures + 1
end
if ready_stopped > 0.1 | t4_stopped > 0.1 | ready_back > 0.1
  let failures = failures + 1
end
if hold_again < 270e-6 | hold_again > 280e-6
  let failures = failures + 1
end
if ready_again < 372e-6 | ready_again > 379e-6
  let failures = failures + 1
end
* tc forwarding: low in reset and through settle, tc after settle, low at once with ok
if tcl_reset > 0.5 | tcl_settle > 0.5 | tcl_settle_again > 0.5
  let failures = failures + 1
end
if abs(tcl_held - 83) > 0.5 | abs(tcl_ready - 83) > 0.5 | abs(tcl_stepped - 44) > 0.5 | abs(tcl_held_again - 44) > 0.5 | abs(tcl_ready_again - 44) > 0.5
  let failures = failures + 1
end
if tcl_stopped > 0.5 | tcl_back > 0.5
  let failures = failures + 1
end
echo ok_cycle_failures = $&failures
.endc
.end
