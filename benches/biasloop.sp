* empref bias loop gain: double injection (Middlebrook) at the gate of the VBE/rz follower
.include $ROOT/cells/ota.spice
.include $ROOT/cells/refloop.spice

vsup vsupply 0 {vdd}
rsup vsupply vdd 10
vgnd vss 0 0

* cal, hold and eq low, mid code: the closed loop as it runs
rt4 t4 vss 1k
rt3 t3 vss 1k
rt2 t2 vss 1k
rt1 t1 vss 1k
rt0 t0 vss 1k
rth th vss 1k
rcal cal vss 1k
rhold hold vss 1k
req eq vss 1k

xref vdd vss vref vref t4 t3 t2 t1 t0 th cal hold eq out ok pb bfo bfi vss vss vss vss vss vss vss refloop
cload vref 0 10p

* the break: a series voltage and a shunt current, each driven alone
vz bfi bfo dc 0 ac 1
iz 0 bfo dc 0 ac 0

.control
set units=degrees
op
let idd_ua = -1e6 * i(vsup)
print idd_ua v(pb) v(bfo) v(xref.xbias.qc) v(xref.xbias.qb)
ac dec 40 10 100meg
let tv = -v(bfo) / v(bfi)
alter vz acmag=0
alter iz acmag=1
ac dec 40 10 100meg
let ti = -(1 + i(vz)) / i(vz)
let gain = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let gain_db = db(gain)
let gain_deg = cph(gain)
meas ac bias_dc_gain_db find gain_db at=10
meas ac bias_dc_phase_deg find gain_deg at=10
meas ac bias_f_unity when gain_db=0 fall=1
meas ac bias_phase_unity find gain_deg at=bias_f_unity
let bias_pm_deg = 180 + bias_phase_unity
echo bias_pm_deg = $&bias_pm_deg
.endc
