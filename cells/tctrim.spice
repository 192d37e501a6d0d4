* empref TC trim: binary unit sinks copied from I_P that take a fraction of the core's branch
* current away from Q8 (positive codes, node e8) or from Q1 (negative codes, node a)
*
* A fraction d taken from one HBT moves dVBE by VT ln(1/(1-d)), which is PTAT while d is constant.
* The units copy I_P and the branch current is dVBE / R1, both about a thermal voltage over an
* rppd resistance, so d nearly holds over temperature; a small flat share taken from the units'
* reference (below) makes up the rest, so that the shift stays PTAT. V_REF moves about 9 times the
* shift of dVBE (R2 + 2 R0 over R1, plus the VBE share's own change), not the 16 of an offset at
* the OTA's inputs.
*
* s is the sign (high: node a, V_REF falls), m5 to m0 the magnitude, all on vdd from the level
* shifters. Code 0 (every magnitude line low) sinks nothing and draws nothing: the reference
* branch runs only through a magnitude line's switch.

.subckt tctrim vdd vss pb nz e8 a s m5 m4 m3 m2 m1 m0

* sign complement
xinvsp sb s vdd vdd sg13_hv_pmos w=0.5u l=0.45u ; minimum, static logic
xinvsn sb s vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum, static logic

* local unit reference
* Stacks of pb units give shares of I_P, from the rail that defines I_P; the units copy a diode at
* their own channel length, so the copy holds over temperature (units mirrored straight from a
* rail of another length drift by tens of percent, as the offset DAC's first cut did). The sign
* picks the share: V_REF moves about 0.18 mV for each nA taken at Q8's node and 0.21 mV at node a
* (design review R1), and the steps at node a grow faster towards full scale, so a negative unit
* is about 0.72 of a positive one. With 0.85 an operating point at codes -58 to -63 found only
* a second state with node a held below b and V_REF near 0.74 V (design review R2).
* A share of I_P alone gave a full-scale shift 3 to 5% above T / 300 K at -40 C and 2 to 4% below
* at 125 C: the units rose more slowly with temperature than the branch current. A flat share of
* I_Z, taken from the diode, steepens their law (about a seventh of the net unit current for
* positive codes and a fifth for negative at 27 C).
* One stack of four pb units for both signs: every pb unit here hangs its gate on the pb rail,
* which the bias cell's mn2 pulls down from vdd as the supply ramps. Two stacks of seven and two
* of nine (32 units) slowed that fall, the start-up cell's run latch rose 0.46 us later, and the
* bias kick ran on into a higher supply: idd_peak 53.8 uA at slow_cold against 48.3 uA without
* them (bench startup). A stack of three and one of four (seven units) read 49.8 uA, this
* stack 49.2 uA with a 15-finger diode and 49.16 uA with the 16 below.
xst1 st1 pb vdd vdd sg13_hv_pmos w=2u l=4u ; pb unit, as the bias cell's mp2
xst2 st2 pb st1 vdd sg13_hv_pmos w=2u l=4u ; stack
xst3 st3 pb st2 vdd sg13_hv_pmos w=2u l=4u ; stack
xst4 ref pb st3 vdd sg13_hv_pmos w=2u l=4u ; stack, I_P / 4, about 63 nA, for negative codes
xbyp ref s st3 vdd sg13_hv_pmos w=0.5u l=0.45u ; shorts xst4 while s is low: I_P / 3, about 83 nA, for positive codes; minimum, drops microvolts
* the flat share: six narrow nz devices in series, W/L of an nz unit over 24, take about I_Z / 24,
* 10 nA, from the diode; at code 0 the diode has no current, and the stack none either. A stack
* of 24 nz units left 23 nodes between off devices while the bias is not yet up, and operating
* points from scratch failed at slow_cold and fast_hot.
xsub1 unit nz zs1 vss sg13_hv_nmos w=0.5u l=4u ; nz unit's length at a quarter of its width
xsub2 zs1 nz zs2 vss sg13_hv_nmos w=0.5u l=4u ; stack
xsub3 zs2 nz zs3 vss sg13_hv_nmos w=0.5u l=4u ; stack
xsub4 zs3 nz zs4 vss sg13_hv_nmos w=0.5u l=4u ; stack
xsub5 zs4 nz zs5 vss sg13_hv_nmos w=0.5u l=4u ; stack
xsub6 zs5 nz vss vss sg13_hv_nmos w=0.5u l=4u ; stack, about I_Z / 24
* six switches in parallel, one a magnitude line: the reference runs only at a non-zero code
xen5 ref m5 unit vss sg13_hv_nmos w=1u l=0.45u ; small, drops microvolts at 83 nA
xen4 ref m4 unit vss sg13_hv_nmos w=1u l=0.45u ; as xen5
xen3 ref m3 unit vss sg13_hv_nmos w=1u l=0.45u ; as xen5
xen2 ref m2 unit vss sg13_hv_nmos w=1u l=0.45u ; as xen5
xen1 ref m1 unit vss sg13_hv_nmos w=1u l=0.45u ; as xen5
xen0 ref m0 unit vss sg13_hv_nmos w=1u l=0.45u ; as xen5
xunitd unit unit vss vss sg13_hv_nmos w=16u l=20u ng=16 ; 16 unit fingers: about 4.6 nA each for positive codes, 3.3 nA for negative; with 15, codes -62 and -63 fell into the second state at fast_hot

* unit sinks, one finger a unit
* At 4.6 nA a finger of w=1u l=20u sits in weak inversion and saturates above about 0.15 V, under
* e8's 0.40 V and a's 0.47 V at 125 C.
xunit5 u5 unit vss vss sg13_hv_nmos w=32u l=20u ng=32 ; 32 units
xunit4 u4 unit vss vss sg13_hv_nmos w=16u l=20u ng=16 ; 16 units
xunit3 u3 unit vss vss sg13_hv_nmos w=8u l=20u ng=8 ; 8 units
xunit2 u2 unit vss vss sg13_hv_nmos w=4u l=20u ng=4 ; 4 units
xunit1 u1 unit vss vss sg13_hv_nmos w=2u l=20u ng=2 ; 2 units
xunit0 u0 unit vss vss sg13_hv_nmos w=1u l=20u ng=1 ; 1 unit

* magnitude switches, then the sign's pair onto e8 or a
* A bit that is off hands its units' drain to vdd through a PMOS, so that no node floats and the
* units stay in saturation, as the offset DAC's do; at code 0 the reference is off and the units
* carry nothing.
xdump5 u5 m5 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ; minimum, on while m5 is low
xdump4 u4 m4 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ; as xdump5
xdump3 u3 m3 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ; as xdump5
xdump2 u2 m2 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ; as xdump5
xdump1 u1 m1 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ; as xdump5
xdump0 u0 m0 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ; as xdump5
xsw5 g5 m5 u5 vss sg13_hv_nmos w=1u l=0.45u ; small, drops microvolts at nA
xsw4 g4 m4 u4 vss sg13_hv_nmos w=1u l=0.45u ; as xsw5
xsw3 g3 m3 u3 vss sg13_hv_nmos w=1u l=0.45u ; as xsw5
xsw2 g2 m2 u2 vss sg13_hv_nmos w=1u l=0.45u ; as xsw5
xsw1 g1 m1 u1 vss sg13_hv_nmos w=1u l=0.45u ; as xsw5
xsw0 g0 m0 u0 vss sg13_hv_nmos w=1u l=0.45u ; as xsw5
xpos5 e8 sb g5 vss sg13_hv_nmos w=1u l=0.45u ; as xsw5
xneg5 a s g5 vss sg13_hv_nmos w=1u l=0.45u ; as xsw5
xpos4 e8 sb g4 vss sg13_hv_nmos w=1u l=0.45u ; as xsw5
xneg4 a s g4 vss sg13_hv_nmos w=1u l=0.45u ; as xsw5
xpos3 e8 sb g3 vss sg13_hv_nmos w=1u l=0.45u ; as xsw5
xneg3 a s g3 vss sg13_hv_nmos w=1u l=0.45u ; as xsw5
xpos2 e8 sb g2 vss sg13_hv_nmos w=1u l=0.45u ; as xsw5
xneg2 a s g2 vss sg13_hv_nmos w=1u l=0.45u ; as xsw5
xpos1 e8 sb g1 vss sg13_hv_nmos w=1u l=0.45u ; as xsw5
xneg1 a s g1 vss sg13_hv_nmos w=1u l=0.45u ; as xsw5
xpos0 e8 sb g0 vss sg13_hv_nmos w=1u l=0.45u ; as xsw5
xneg0 a s g0 vss sg13_hv_nmos w=1u l=0.45u ; as xsw5

.ends tctrim
