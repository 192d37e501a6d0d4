* empref reference loop gain: double injection (Middlebrook) at the core's top, 10 pF on V_REF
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

xref vdd vss vref vfb t4 t3 t2 t1 t0 th cal hold eq out ok pb bfb bfb vss vss vss vss vss vss vss refloop
cload vref 0 10p

* the break: a series voltage and a shunt current, each driven alone
vz vfb vref dc 0 ac 1
iz 0 vref dc 0 ac 0

.control
set units=degrees
ac dec 40 10 100meg
let tv = -v(vref) / v(vfb)
alter vz acmag=0
alter iz acmag=1
ac dec 40 10 100meg
let ti = -(1 + i(vz)) / i(vz)
let gain = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let gain_db = db(gain)
let gain_deg = cph(gain)
wrdata loop.txt gain_db gain_deg
meas ac f_unity when gain_db=0 fall=1
meas ac phase_unity find gain_deg at=f_unity
let pm_deg = 180 + phase_unity
echo pm_deg = $&pm_deg
meas ac dc_gain_db find gain_db at=10
.endc
