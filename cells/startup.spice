* empref startup: bias kick, vref kick and ok
.subckt startup vdd vss kick pb vref ok runb

* run latch
* run is held low through mnhold and mnweak until the bias copies enough current into mprun, then
* mnhold is switched off, so the latch draws nothing once the bias runs.
xmprun run pb vdd vdd sg13_hv_pmos w=4u l=4u      ; two pb units, wins over mnhold once pb moves
xmnhold run runb hold vss sg13_hv_nmos w=0.5u l=0.5u ; small gate, so runb is not slowed
xmnweak hold vdd vss vss sg13_hv_nmos w=0.5u l=100u ; up to about 1 uA at 3.3 V, weaker than mprun in the kick
xcrun run vss cap_cmim w=8u l=8u                 ; about 100 fF, keeps run near vss on a fast ramp
xmprunb runb run vdd vdd sg13_hv_pmos w=0.5u l=0.5u ; minimum inverter
xmnrunb runb run vss vss sg13_hv_nmos w=0.5u l=0.5u ; as xmprunb

* bias kick
xmpkick kick run vdd vdd sg13_hv_pmos w=1u l=1u   ; pulls kick up while run is low

* vref kick
* The follower backs off smoothly as vref nears the trip point of mnvsense, and above it its gate
* is at vss, so it leaks almost nothing into vref. vrefon stays low until the bias runs.
xmpvsense vrefon pb vdd vdd sg13_hv_pmos w=0.5u l=8u ; about 35 nA
xmnvsense vrefon vref vss vss sg13_hv_nmos w=0.5u l=16u ; narrow and long, trips near 0.7 V
xmnvkick vdd vrefon vref vss sg13_hv_nmos w=2u l=4u ; follower, tens of uA while vref is low

* supply level
* high tracks vdd minus two PMOS diodes. It turns mnlevel on near 2.5 V at 27 C.
xmpdrop1 drop1 drop1 vdd vdd sg13_hv_pmos w=0.5u l=20u ; about 0.88 V at 25 nA
xmpdrop2 high high drop1 drop1 sg13_hv_pmos w=0.5u l=20u ; bulk at its own source to avoid body effect
xmnhigh high kick vss vss sg13_hv_nmos w=1u l=4u  ; one tenth of the bias diode, 25 nA
xmplow low pb vdd vdd sg13_hv_pmos w=0.5u l=8u     ; about 35 nA
xmnlevel low high vss vss sg13_hv_nmos w=0.5u l=16u ; trips near 0.7 V

* ok = run and not low and vref up
* ok waits for the vref kick to end, so the offset search never starts on a loop still coming up.
xmplowb lowb low vdd vdd sg13_hv_pmos w=0.5u l=0.5u ; minimum inverter
xmnlowb lowb low vss vss sg13_hv_nmos w=0.5u l=0.5u ; as xmplowb
xmpvup vrefup vrefon vdd vdd sg13_hv_pmos w=0.5u l=0.5u ; minimum inverter
xmnvup vrefup vrefon vss vss sg13_hv_nmos w=0.5u l=0.5u ; as xmpvup
xmpnand1 okb run vdd vdd sg13_hv_pmos w=0.5u l=0.5u ; minimum NAND
xmpnand2 okb lowb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ; as xmpnand1
xmpnand3 okb vrefup vdd vdd sg13_hv_pmos w=0.5u l=0.5u ; as xmpnand1
xmnnand1 okb run nand vss sg13_hv_nmos w=0.5u l=0.5u ; minimum, the NAND only drives xmpok and xmnok
xmnnand2 nand lowb nand3 vss sg13_hv_nmos w=0.5u l=0.5u ; as xmnnand1
xmnnand3 nand3 vrefup vss vss sg13_hv_nmos w=0.5u l=0.5u ; as xmnnand1
xmpok ok okb vdd vdd sg13_hv_pmos w=1u l=0.5u      ; drives lsdn and the wire to it
xmnok ok okb vss vss sg13_hv_nmos w=0.5u l=0.5u ; half of xmpok, whose holes are slower

.ends startup
