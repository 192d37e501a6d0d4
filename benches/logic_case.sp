* logic bench: the controller in d_cosim around the fitted model of the IP, one case
* The fitted .model card with the case's own mismatch comes before this, its times after.
.param ramp_us=10 tstop_us=400
.param dip_us=1e6 dip_len_us=10 rst_us=1e6 rst_len_us=2 stop_us=1e6 stop_len_us=60
vtstop tstop_value 0 {tstop_us}

* supply ramp, and a dip to 1 V at dip_us that takes ok down with it
vsup vsupply 0 pwl(0 0 {ramp_us*1u} {vdd} {dip_us*1u} {vdd} {dip_us*1u+1u} 1
+ {(dip_us+dip_len_us)*1u} 1 {(dip_us+dip_len_us)*1u+1u} {vdd})
rsup vsupply vdd 10
vlog vlogic_src 0 {vlogic}
rlog vlogic_src vlogic 10

* reset released at 1 us, pulsed low at rst_us
vrst rst 0 pwl(0 0 1u 0 1.02u {vlogic} {rst_us*1u} {vlogic} {rst_us*1u+10n} 0
+ {(rst_us+rst_len_us)*1u} 0 {(rst_us+rst_len_us)*1u+10n} {vlogic})

* 1 MHz clock with 5 ns edges, held low from stop_us for stop_len_us
vclkrun clk_run 0 pulse(0 {vlogic} 0.5u 5n 5n 495n 1u)
bclk clk 0 v = (time < {stop_us*1u} || time > {(stop_us+stop_len_us)*1u}) ? v(clk_run) : 0

* controller: inputs and outputs are one vector each, listed MSB first; TC code 0 on tc[6:0]
vtc tcin 0 0
abin [tcin tcin tcin tcin tcin tcin tcin cmp ok rst clk] [dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 dcmp dok drst dclk] tologic
.model tologic adc_bridge in_low={0.45*vlogic} in_high={0.55*vlogic}
actrl [dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 dcmp dok drst dclk]
+ [dtl6 dtl5 dtl4 dtl3 dtl2 dtl1 dtl0 dready deq dhold dcal dt4 dt3 dt2 dt1 dt0 dth] empref_ctrl
.model empref_ctrl d_cosim simulation="$ROOT/build/ctrl/empref_ctrl_cosim.so"
about [dtl6 dtl5 dtl4 dtl3 dtl2 dtl1 dtl0 dready deq dhold dcal dt4 dt3 dt2 dt1 dt0 dth]
+ [tcl6 tcl5 tcl4 tcl3 tcl2 tcl1 tcl0 ready eqline hold cal trim4 trim3 trim2 trim1 trim0 trimh] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vlogic} t_rise=1n t_fall=1n

* the model of the IP, with the TC code lines that the controller forwards
ndut vdd 0 vlogic vref trim4 trim3 trim2 trim1 trim0 trimh cal hold eqline cmp ok
+ tcl6 tcl5 tcl4 tcl3 tcl2 tcl1 tcl0 empref_fit
cload vref 0 10p

.control
let tstop = @vtstop[dc] * 1u
tran 0.1u $&tstop
set wr_singlescale
set wr_vecnames
wrdata logic_case.txt v(vref) v(ok) v(ready) v(eqline) v(hold) v(cal) v(cmp) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(trimh)
.endc
.end
