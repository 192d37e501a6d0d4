* model sweep: V_REF of the fitted model against supply and temperature, at mid code
* The fitted .model card and the conditions (vdd, vlogic) come before this.
vsup vdd 0 {vdd}
vlog vlogic 0 {vlogic}

* every line low: mid code 32 (the MSB line is active low), TC code 0, cal, hold and eq off
rt4 trim4 0 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k
rth trimh 0 1k
rcal cal 0 1k
rhold hold 0 1k
req eqline 0 1k
rtc6 tc6 0 1k
rtc5 tc5 0 1k
rtc4 tc4 0 1k
rtc3 tc3 0 1k
rtc2 tc2 0 1k
rtc1 tc1 0 1k
rtc0 tc0 0 1k
rcmp cmp 0 1meg
rok ok 0 1meg

ndut vdd 0 vlogic vref trim4 trim3 trim2 trim1 trim0 trimh cal hold eqline cmp ok tc6 tc5 tc4 tc3 tc2 tc1 tc0 empref_fit
cload vref 0 10p

* the supply is written beside temperature, since the outer sweep has no scale of its own
.control
dc temp -40 125 1 vsup 3.0 3.6 0.05
set wr_singlescale
wrdata model_sweep.txt v(vdd) v(vref)
.endc
.end
