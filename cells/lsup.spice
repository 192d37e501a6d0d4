* empref lsup: vlogic to vdd level shifter, same sense
.subckt lsup vdd vlogic vss in out lost

* complement on vlogic
xmpinb inb in vlogic vlogic sg13_lv_pmos w=0.6u l=0.13u ; thin oxide, fast at 1.08 V
xmninb inb in vss vss sg13_lv_nmos w=0.4u l=0.13u ; minimum inverter on vlogic

* latch
* pulldowns must win over the crossed PMOS with 1.08 V on a thick-oxide gate at ss and -40 C
xmnset setb in vss vss sg13_hv_nmos w=3u l=0.45u        ; wide, low gate drive
xmnreset set inb vss vss sg13_hv_nmos w=3u l=0.45u ; twin of xmnset
xmpset setb set vdd vdd sg13_hv_pmos w=0.3u l=1u        ; weak, so the pulldowns win
xmpreset set setb vdd vdd sg13_hv_pmos w=0.3u l=1u ; twin of xmpset

* power-up state
* With vlogic absent both pulldowns are off and the latch would keep its state. The capacitor holds
* set near vss while vdd ramps, so the latch starts with out low, and lost, high while vlogic is
* missing, pulls set down, so a shifter that was high when vlogic fell returns low.
xcset set vss cap_cmim w=5u l=5u                         ; about 37 fF
xmnlost set lost vss vss sg13_hv_nmos w=1u l=0.45u       ; wins over the weak xmpreset

* output
xmpbuf outb set vdd vdd sg13_hv_pmos w=0.5u l=0.45u      ; small first stage, light load on set
xmnbuf outb set vss vss sg13_hv_nmos w=0.5u l=0.45u ; as xmpbuf
xmpout out outb vdd vdd sg13_hv_pmos w=2u l=0.45u        ; drives about 20 fF of switch gates
xmnout out outb vss vss sg13_hv_nmos w=1u l=0.45u ; half of xmpout, whose holes are slower

.ends lsup
