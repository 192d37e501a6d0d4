* Two-stage Miller OTA with offset trim, the reference loop's amplifier

.subckt ota vdd vss inp inn out vref pb pz nz cal eq t4 t3 t2 t1 t0 th

* cal complement
xinvcp calb cal vdd vdd sg13_hv_pmos w=0.5u l=0.45u ; minimum, static logic
xinvcn calb cal vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum, static logic

* stage 1
* The tail is PTAT, so gm1 goes as 1/R, as the trim units do.
xtail tail pb vdd vdd sg13_hv_pmos w=8u l=4u ; 4 units of I_P, 1 uA at 27 C
xpair tail out1 diode inp inn ota_pair

* mirror load, diode on inn's side
xload2 diode diode vss vss sg13_hv_nmos w=4u l=10u ; 40 um2 and gm/Id near 10 keep its share of the offset near 0.5 mV
xload1 out1 diode vss vss sg13_hv_nmos w=4u l=10u ; twin of xload2

* trim, quarter step on during cal
xtrim vdd vss pb nz out1 diode t4 t3 t2 t1 t0 th cal trimdac

* stage 2
xstage2 out out1 vss vss sg13_hv_nmos w=2.5u l=1u ; balances out1 near the diode voltage at about 2 uA, small for a quick comparator

* stage 2 source gates held on local caps during cal
* Out then swings rail to rail, and through the sources' gate-drain capacitance it would kick
* pb and pz, and with them the tail and ihold. The tail step reaches out1 ahead of the slow
* diode node and ihold moves vref, which Cc couples onto the diode node. Either one flips a
* 0.2 mV decision.
xholdp pbout cal pb vdd sg13_hv_pmos w=0.5u l=0.45u ; minimum for the least charge injection
xholdz pzout cal pz vdd sg13_hv_pmos w=0.5u l=0.45u ; minimum for the least charge injection
xcholdp vdd pbout cap_cmim w=50u l=50u ; 3.7 pF keeps the kick from out to a few mV
xcholdz vdd pzout cap_cmim w=50u l=50u ; as xcholdp

* stage 2 source
xsrcp out pbout vdd vdd sg13_hv_pmos w=32u l=4u ; 16 units of I_P, the core's PTAT share and more
xsrcz out pzout vdd vdd sg13_hv_pmos w=16u l=4u ; 8 units of I_Z cover the core's VBE/R rise at -40 C and 1.5 uA

* Miller compensation, hung from vref beyond the pass switch
* During cal the first-stage plate sits on the diode node, so Cc keeps its loop charge.
xccrun out1 calb ccplate vss sg13_hv_nmos w=2u l=0.45u ; a few kOhm against Rz
xcccal diode cal ccplate vss sg13_hv_nmos w=2u l=0.45u ; as xccrun
xcc ccplate ccnull cap_cmim w=36u l=36u ; 2 pF, unity gain near 60 kHz with 10 pF at vref
xrz ccnull vref vss rppd w=0.5u l=190u ; 100 kOhm, above 1/gm2 so the zero sits in the left half-plane

* equaliser at the start of each trial
xeq out1 eq diode vss sg13_hv_nmos w=1u l=0.45u ; small, settles out1 in well under 1 us

.ends ota
