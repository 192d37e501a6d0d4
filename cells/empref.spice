* empref: the whole IP's analog part, with the level shifters to and from the controller's rail
.subckt empref vdd vss vlogic vref trim4 trim3 trim2 trim1 trim0 trimh cal hold eq cmp ok tc6 tc5 tc4 tc3 tc2 tc1 tc0
* tc6 to tc0: the TC trim code from the controller, tc6 the sign, all low code 0
xup4 vdd vlogic vss trim4 t4 lost lsup
xup3 vdd vlogic vss trim3 t3 lost lsup
xup2 vdd vlogic vss trim2 t2 lost lsup
xup1 vdd vlogic vss trim1 t1 lost lsup
xup0 vdd vlogic vss trim0 t0 lost lsup
xuphalf vdd vlogic vss trimh th lost lsup
xupc vdd vlogic vss cal calh lost lsup
xuph vdd vlogic vss hold holdh lost lsup
xupe vdd vlogic vss eq eqh lost lsup
xuptc6 vdd vlogic vss tc6 ts lost lsup
xuptc5 vdd vlogic vss tc5 tm5 lost lsup
xuptc4 vdd vlogic vss tc4 tm4 lost lsup
xuptc3 vdd vlogic vss tc3 tm3 lost lsup
xuptc2 vdd vlogic vss tc2 tm2 lost lsup
xuptc1 vdd vlogic vss tc1 tm1 lost lsup
xuptc0 vdd vlogic vss tc0 tm0 lost lsup
xdnc vdd vlogic vss out cmp lsdn
xdno vdd vlogic vss okh ok lsdn

xloop vdd vss vref vref t4 t3 t2 t1 t0 th calh holdh eqh out okh pb bfb bfb ts tm5 tm4 tm3 tm2 tm1 tm0 refloop
xvls vdd vss vlogic pb lost vlsense

* control lines run from the shifters at the IP's edge to the OTA and switches
xwc calh vss cparasitic c=15f
xwh holdh vss cparasitic c=15f
xwe eqh vss cparasitic c=15f
.ends empref
