* empref reference loop: bias, start-up, OTA, calibration switches, core and curvature term
* vfb is the core's top and bfi the bias loop's follower gate; empref ties them to vref and bfo,
* and the loop benches break the loops there
.subckt refloop vdd vss vref vfb t4 t3 t2 t1 t0 th cal hold eq out ok pb bfo bfi ts tm5 tm4 tm3 tm2 tm1 tm0
xbias vdd vss pb pz np nz kick bfo bfi bias
xstart vdd vss kick pb vref ok preset startup
xota vdd vss inp inn out vref pb pz nz cal eq t4 t3 t2 t1 t0 th ota
xsw vdd vss a b inp inn out vref pb pz np nz cal hold calsw
xcore vfb t a b e8 vss core
xtc vdd vss pb nz e8 a ts tm5 tm4 tm3 tm2 tm1 tm0 tctrim
xcurv vdd vss pb pz t preset curv

* wire loads until drawn: rails run across the whole IP, a and b from the core to the pair, e8
* from the core to the TC trim
xwpb pb vss cparasitic c=60f
xwpz pz vss cparasitic c=60f
xwnp np vss cparasitic c=40f
xwnz nz vss cparasitic c=40f
xwref vref vss cparasitic c=50f
xwout out vss cparasitic c=20f
xwa a vss cparasitic c=25f
xwb b vss cparasitic c=25f
xwt t vss cparasitic c=20f
xwe8 e8 vss cparasitic c=25f
.ends refloop
