* empref: the whole IP's analog part, with the level shifters to and from the controller's rail
.subckt empref vdd vss vlogic vref trim4 trim3 trim2 trim1 trim0 cal hold eq cmp ok
xup4 vdd vlogic vss trim4 t4 lsup
xup3 vdd vlogic vss trim3 t3 lsup
xup2 vdd vlogic vss trim2 t2 lsup
xup1 vdd vlogic vss trim1 t1 lsup
xup0 vdd vlogic vss trim0 t0 lsup
xupc vdd vlogic vss cal calh lsup
xuph vdd vlogic vss hold holdh lsup
xupe vdd vlogic vss eq eqh lsup
xdnc vdd vlogic vss out cmp lsdn
xdno vdd vlogic vss okh ok lsdn

xloop vdd vss vref vref t4 t3 t2 t1 t0 calh holdh eqh out okh refloop

* control lines run from the shifters at the IP's edge to the OTA and switches
xwc calh vss cparasitic c=15f
xwh holdh vss cparasitic c=15f
xwe eqh vss cparasitic c=15f
.ends empref
