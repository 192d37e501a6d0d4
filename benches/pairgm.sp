* pairgm: transconductance of the drawn OTA pair on the OTA's own tail, -40, 27 and 125 C
.include $ROOT/cells/bias.spice
.include $ROOT/cells/startup.spice

vsup vdd 0 {vdd}

* bias and start-up as in the reference loop, V_REF up
xbias vdd 0 pb pz np nz kick bfb bfb bias
xstart vdd 0 kick pb vref ok runb startup
vref vref 0 1.2

* tail as in the OTA, 4 units of I_P
xtail tail pb vdd vdd sg13_hv_pmos w=8u l=4u
vtail tail s 0

* inputs at mid common mode, drains near the load's diode voltage
vcm cm 0 0.6
vid inp cm 0
vinn inn cm 0
vd1 d1 0 0.7
vd2 d2 0 0.7
xdut s d1 d2 inp inn ota_pair

* gm from +-1 mV, each temperature reached by a sweep from 27 C
.control
save i(vd1) i(vd2) i(vtail)
* let vectors stay in their own plot, so each figure is carried over in a variable
alter vid dc=1e-3
dc temp 27 -40 -1
let last = length(i(vd1)) - 1
let value = i(vd1)[0] - i(vd2)[0]
set up_warm = "$&value"
let value = i(vd1)[last] - i(vd2)[last]
set up_cold = "$&value"
let value = i(vtail)[0] * 1e9
set tail_warm = "$&value"
let value = i(vtail)[last] * 1e9
set tail_cold = "$&value"
dc temp 27 125 1
let last = length(i(vd1)) - 1
let value = i(vd1)[last] - i(vd2)[last]
set up_hot = "$&value"
let value = i(vtail)[last] * 1e9
set tail_hot = "$&value"

alter vid dc=-1e-3
dc temp 27 -40 -1
let last = length(i(vd1)) - 1
let value = i(vd1)[0] - i(vd2)[0]
set down_warm = "$&value"
let value = i(vd1)[last] - i(vd2)[last]
set down_cold = "$&value"
dc temp 27 125 1
let last = length(i(vd1)) - 1
let value = i(vd1)[last] - i(vd2)[last]
set down_hot = "$&value"

* the drain sources sink the drain currents, so a rising inp lowers i(vd1)
let gm_cold = ($down_cold - $up_cold) / 2e-3 * 1e6
let gm_warm = ($down_warm - $up_warm) / 2e-3 * 1e6
let gm_hot = ($down_hot - $up_hot) / 2e-3 * 1e6
echo "tail_na = $tail_cold"
echo "tail_na = $tail_warm"
echo "tail_na = $tail_hot"
echo "gm_us = $&gm_cold"
echo "gm_us = $&gm_warm"
echo "gm_us = $&gm_hot"
let shift_cold = abs(gm_cold / gm_warm - 1) * 100
let shift_hot = abs(gm_hot / gm_warm - 1) * 100
echo "gm_shift_pct = $&shift_cold"
echo "gm_shift_pct = $&shift_hot"
.endc
