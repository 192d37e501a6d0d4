* Offset trim DAC, binary unit sinks that track gm1, steered onto the OTA load

.subckt trimdac vdd vss pb nz d1 d2 t4 t3 t2 t1 t0 th cal

* complements
xinv4p t4b t4 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ; minimum, static logic
xinv4n t4b t4 vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum, static logic
xinv3p t3b t3 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ; minimum
xinv3n t3b t3 vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum
xinv2p t2b t2 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ; minimum
xinv2n t2b t2 vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum
xinv1p t1b t1 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ; minimum
xinv1n t1b t1 vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum
xinv0p t0b t0 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ; minimum
xinv0n t0b t0 vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum
xinvhp thb th vdd vdd sg13_hv_pmos w=0.5u l=0.45u ; minimum
xinvhn thb th vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum
xinvcp calb cal vdd vdd sg13_hv_pmos w=0.5u l=0.45u ; minimum
xinvcn calb cal vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum

* local unit reference
* The units copy a 12-finger diode of their own length. Mirrored straight from the l=4u rail
* across a 1:47 size ratio, they drifted by 1.4 times from -40 to 125 C.
* The reference is I_Z less a share of I_P (2/13 of it at 27 C), so the units follow gm1, not I_Z.
* The pair sits in moderate inversion and its gm / Id falls as I_P rises with temperature, so
* units of I_Z alone gave a step 4% low at -40 C and 6% high at 125 C at every corner.
xsinkz1 turn nz sinkz vss sg13_hv_nmos w=2u l=4u ; two rail units in series take I_Z / 2
xsinkz2 sinkz nz vss vss sg13_hv_nmos w=2u l=4u ; stack
xshare1 share1 pb vdd vdd sg13_hv_pmos w=2u l=4u ; thirteen pb units in series give I_P / 13
xshare2 share2 pb share1 vdd sg13_hv_pmos w=2u l=4u ; stack
xshare3 share3 pb share2 vdd sg13_hv_pmos w=2u l=4u ; stack
xshare4 share4 pb share3 vdd sg13_hv_pmos w=2u l=4u ; stack
xshare5 share5 pb share4 vdd sg13_hv_pmos w=2u l=4u ; stack
xshare6 share6 pb share5 vdd sg13_hv_pmos w=2u l=4u ; stack
xshare7 share7 pb share6 vdd sg13_hv_pmos w=2u l=4u ; stack
xshare8 share8 pb share7 vdd sg13_hv_pmos w=2u l=4u ; stack
xshare9 share9 pb share8 vdd sg13_hv_pmos w=2u l=4u ; stack
xshare10 share10 pb share9 vdd sg13_hv_pmos w=2u l=4u ; stack
xshare11 share11 pb share10 vdd sg13_hv_pmos w=2u l=4u ; stack
xshare12 share12 pb share11 vdd sg13_hv_pmos w=2u l=4u ; stack
xshare13 turn pb share12 vdd sg13_hv_pmos w=2u l=4u ; stack
xturnd turn turn vdd vdd sg13_hv_pmos w=14u l=4u ng=7 ; seven fingers carry I_Z / 2 - I_P / 13
xturnm unit turn vdd vdd sg13_hv_pmos w=8u l=4u ng=4 ; four of seven, about I_Z / 4 at 27 C
xunitd unit unit vss vss sg13_hv_nmos w=6u l=40u ng=12 ; 12 unit fingers, about I_Z / 48 each at 27 C

* unit sinks, one finger is gm1 x 0.5 mV, so one code step is 1 mV
xunit4 u4 unit vss vss sg13_hv_nmos w=8u l=40u ng=16 ; 16 units
xunit3 u3 unit vss vss sg13_hv_nmos w=4u l=40u ng=8 ; 8 units
xunit2 u2 unit vss vss sg13_hv_nmos w=2u l=40u ng=4 ; 4 units
xunit1 u1 unit vss vss sg13_hv_nmos w=1u l=40u ng=2 ; 2 units
xunit0 u0 unit vss vss sg13_hv_nmos w=0.5u l=40u ng=1 ; 1 unit
xunitf uf unit vss vss sg13_hv_nmos w=0.5u l=40u ng=1 ; 1 unit, fixed
xunith uh unit vss vss sg13_hv_nmos w=0.5u l=40u ng=1 ; 1 unit, half bit
* two unit fingers in series carry half a unit
xunitq1 uq unit uqs vss sg13_hv_nmos w=0.5u l=40u ng=1 ; half a unit, quarter step
xunitq2 uqs unit vss vss sg13_hv_nmos w=0.5u l=40u ng=1 ; lower finger of the pair

* steering, a unit on d1 raises the output
* The MSB line is active low, so t4 low puts its 16 units on d1.
xsw4a d1 t4b u4 vss sg13_hv_nmos w=1u l=0.45u ; small, drops microvolts
xsw4b d2 t4 u4 vss sg13_hv_nmos w=1u l=0.45u ; as xsw4a
xsw3a d1 t3 u3 vss sg13_hv_nmos w=1u l=0.45u ; as xsw4a
xsw3b d2 t3b u3 vss sg13_hv_nmos w=1u l=0.45u ; as xsw4a
xsw2a d1 t2 u2 vss sg13_hv_nmos w=1u l=0.45u ; as xsw4a
xsw2b d2 t2b u2 vss sg13_hv_nmos w=1u l=0.45u ; as xsw4a
xsw1a d1 t1 u1 vss sg13_hv_nmos w=1u l=0.45u ; as xsw4a
xsw1b d2 t1b u1 vss sg13_hv_nmos w=1u l=0.45u ; as xsw4a
xsw0a d1 t0 u0 vss sg13_hv_nmos w=1u l=0.45u ; as xsw4a
xsw0b d2 t0b u0 vss sg13_hv_nmos w=1u l=0.45u ; as xsw4a

* fixed unit on d2 centres the code range on c = 16
xswf d2 vdd uf vss sg13_hv_nmos w=1u l=0.45u ; as xsw4a, always on

* half bit, one unit on d1 or dumped to vdd, so the unit never leaves saturation
xswha d1 th uh vss sg13_hv_nmos w=1u l=0.45u ; as xsw4a
xswhb vdd thb uh vss sg13_hv_nmos w=1u l=0.45u ; as xsw4a

* quarter step on d2 during cal, so the search rounds to the nearest half step
xswqa d2 cal uq vss sg13_hv_nmos w=1u l=0.45u ; as xsw4a
xswqb vdd calb uq vss sg13_hv_nmos w=1u l=0.45u ; as xsw4a

.ends trimdac
