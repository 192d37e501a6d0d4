* controller alone in d_cosim: ok cycled while the clock is stopped
* clock runs to 170 us (search done, ready), stops until 230 us; ok falls at 180 us and
* returns at 190 us; the clock resumes at 230 us and a new search must run
vclkrun clk_run 0 pulse(0 1.2 0.5u 5n 5n 495n 1u)
bclk clk 0 v = (time < 170u || time > 230u) ? v(clk_run) : 0
vrst rst 0 pwl(0 0 1u 0 1.01u 1.2)
vok ok 0 pwl(0 0 3u 0 3.01u 1.2 180u 1.2 180.01u 0 190u 0 190.01u 1.2)
vcmp cmp 0 0
abin [cmp ok rst clk] [dcmp dok drst dclk] tologic
.model tologic adc_bridge in_low=0.5 in_high=0.7
actrl [dcmp dok drst dclk] [dready deq dhold dcal dt4 dt3 dt2 dt1 dt0 dth] ctrl
.model ctrl d_cosim simulation="../build/ctrl/empref_ctrl_cosim.so"
about [dready dhold dcal dt4] [ready hold cal t4] fromlogic
.model fromlogic dac_bridge out_low=0 out_high=1.2
rready ready 0 1meg
rhold hold 0 1meg
rcal cal 0 1meg
rt4 t4 0 1meg
.control
tran 0.1u 420u
meas tran ready_first find v(ready) at=169u
meas tran ready_stopped find v(ready) at=185u
meas tran ready_back find v(ready) at=229u
meas tran t4_stopped find v(t4) at=185u
meas tran hold_again when v(hold)=0.6 rise=2
meas tran ready_again when v(ready)=0.6 rise=2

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
echo ok_cycle_failures = $&failures
.endc
.end
