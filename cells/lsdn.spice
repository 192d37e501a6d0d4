* empref lsdn: vdd to vlogic level shifter, same sense
.subckt lsdn vdd vlogic vss in out

* input inverter on vlogic
* Thick oxide takes the vdd-level input, and being powered from vlogic it draws nothing from vdd
* at any input level. With the input near 1.2 V its PMOS is at or below threshold. Both PMOS
* sit in a vlogic well, since vlogic is their supply.
xmpin inb in vlogic vlogic sg13_hv_pmos w=2u l=0.45u    ; wide, 1.08 V of gate drive at ss and -40 C
xmnin inb in vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum, its gate swings the whole of vdd

* output inverter
xmpout out inb vlogic vlogic sg13_lv_pmos w=1u l=0.13u  ; thin oxide, drives one standard-cell input
xmnout out inb vss vss sg13_lv_nmos w=0.5u l=0.13u ; half of xmpout, whose holes are slower

.ends lsdn
