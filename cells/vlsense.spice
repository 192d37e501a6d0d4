* empref vlsense: logic rail present, for the level shifters
.subckt vlsense vdd vss vlogic pb lost

* sense
* A thick-oxide NMOS on vlogic pulls det down against a 30 nA pull-up. It trips near 0.5 V, well
* under the 1.08 V logic corner, and with vlogic gone det rises to vdd.
xmsense det vlogic vss vss sg13_hv_nmos w=1u l=1u ; tens of uA at 1.08 V against 30 nA
xmpull det pb vdd vdd sg13_hv_pmos w=0.5u l=8u ; a quarter of a pb unit, about 30 nA

* output
xminvp detb det vdd vdd sg13_hv_pmos w=0.5u l=0.45u ; minimum inverter
xminvn detb det vss vss sg13_hv_nmos w=0.5u l=0.45u ; as xminvp
xmoutp lost detb vdd vdd sg13_hv_pmos w=1u l=0.45u ; drives nine shifter gates
xmoutn lost detb vss vss sg13_hv_nmos w=0.5u l=0.45u ; half of xmoutp, whose holes are slower

.ends vlsense
