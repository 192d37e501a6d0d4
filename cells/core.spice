* empref bandgap core, Kuijk type

* ten rppd unit segments in series, the string that R3a and R3b are built from
.subckt core_r10 p n vss
xu0 p u1 vss rppd w=0.5u l=41.03u ; the core's unit segment, about 21.1 kOhm
xu1 u1 u2 vss rppd w=0.5u l=41.03u
xu2 u2 u3 vss rppd w=0.5u l=41.03u
xu3 u3 u4 vss rppd w=0.5u l=41.03u
xu4 u4 u5 vss rppd w=0.5u l=41.03u
xu5 u5 u6 vss rppd w=0.5u l=41.03u
xu6 u6 u7 vss rppd w=0.5u l=41.03u
xu7 u7 u8 vss rppd w=0.5u l=41.03u
xu8 u8 u9 vss rppd w=0.5u l=41.03u
xu9 u9 n vss rppd w=0.5u l=41.03u
.ends core_r10

.subckt core vref t a b e8 vss

* e8, Q8's emitter node, is a port for the TC trim's sinks (cell tctrim)

* Every resistor is a series string of one rppd unit segment (w=0.5u l=41.03u), so that the
* ratios that set V_REF and its slope are unit counts: R2 + 2 R0 = 17 units against R1 = 2.

* R0, vref to t
xr0_0 vref r0_1 vss rppd w=0.5u l=41.03u ; 7 units, a large R0 keeps the curvature current small
xr0_1 r0_1 r0_2 vss rppd w=0.5u l=41.03u
xr0_2 r0_2 r0_3 vss rppd w=0.5u l=41.03u
xr0_3 r0_3 r0_4 vss rppd w=0.5u l=41.03u
xr0_4 r0_4 r0_5 vss rppd w=0.5u l=41.03u
xr0_5 r0_5 r0_6 vss rppd w=0.5u l=41.03u
xr0_6 r0_6 t vss rppd w=0.5u l=41.03u

* R2a and R2b
xr2a_0 t r2a_1 vss rppd w=0.5u l=41.03u ; 3 units, R2 + 2 R0 = 8.5 R1 sets the PTAT share of V_REF
xr2a_1 r2a_1 r2a_2 vss rppd w=0.5u l=41.03u
xr2a_2 r2a_2 a vss rppd w=0.5u l=41.03u
xr2b_0 t r2b_1 vss rppd w=0.5u l=41.03u ; twin of R2a
xr2b_1 r2b_1 r2b_2 vss rppd w=0.5u l=41.03u
xr2b_2 r2b_2 b vss rppd w=0.5u l=41.03u

* R1
xr1_0 b r1_1 vss rppd w=0.5u l=41.03u ; 2 units, about 1.3 uA PTAT a branch
xr1_1 r1_1 e8 vss rppd w=0.5u l=41.03u

* R3a, 111 units
* The count sets the VBE share of V_REF for the flat point; one unit moves V_REF by about 1.5 mV.
xr3a_s0 a r3a_1 vss core_r10
xr3a_s1 r3a_1 r3a_2 vss core_r10
xr3a_s2 r3a_2 r3a_3 vss core_r10
xr3a_s3 r3a_3 r3a_4 vss core_r10
xr3a_s4 r3a_4 r3a_5 vss core_r10
xr3a_s5 r3a_5 r3a_6 vss core_r10
xr3a_s6 r3a_6 r3a_7 vss core_r10
xr3a_s7 r3a_7 r3a_8 vss core_r10
xr3a_s8 r3a_8 r3a_9 vss core_r10
xr3a_s9 r3a_9 r3a_10 vss core_r10
xr3a_s10 r3a_10 r3a_11 vss core_r10
xr3a_u r3a_11 vss vss rppd w=0.5u l=41.03u

* R3b, the twin of R3a
xr3b_s0 b r3b_1 vss core_r10
xr3b_s1 r3b_1 r3b_2 vss core_r10
xr3b_s2 r3b_2 r3b_3 vss core_r10
xr3b_s3 r3b_3 r3b_4 vss core_r10
xr3b_s4 r3b_4 r3b_5 vss core_r10
xr3b_s5 r3b_5 r3b_6 vss core_r10
xr3b_s6 r3b_6 r3b_7 vss core_r10
xr3b_s7 r3b_7 r3b_8 vss core_r10
xr3b_s8 r3b_8 r3b_9 vss core_r10
xr3b_s9 r3b_9 r3b_10 vss core_r10
xr3b_s10 r3b_10 r3b_11 vss core_r10
xr3b_u r3b_11 vss vss rppd w=0.5u l=41.03u

* Q1
xq1_0 a a vss vss npn13G2 ; 4 units, 0.33 uA a unit
xq1_1 a a vss vss npn13G2
xq1_2 a a vss vss npn13G2
xq1_3 a a vss vss npn13G2

* Q8
xq8_0 e8 e8 vss vss npn13G2 ; 32 units, 8 times the area of Q1
xq8_1 e8 e8 vss vss npn13G2
xq8_2 e8 e8 vss vss npn13G2
xq8_3 e8 e8 vss vss npn13G2
xq8_4 e8 e8 vss vss npn13G2
xq8_5 e8 e8 vss vss npn13G2
xq8_6 e8 e8 vss vss npn13G2
xq8_7 e8 e8 vss vss npn13G2
xq8_8 e8 e8 vss vss npn13G2
xq8_9 e8 e8 vss vss npn13G2
xq8_10 e8 e8 vss vss npn13G2
xq8_11 e8 e8 vss vss npn13G2
xq8_12 e8 e8 vss vss npn13G2
xq8_13 e8 e8 vss vss npn13G2
xq8_14 e8 e8 vss vss npn13G2
xq8_15 e8 e8 vss vss npn13G2
xq8_16 e8 e8 vss vss npn13G2
xq8_17 e8 e8 vss vss npn13G2
xq8_18 e8 e8 vss vss npn13G2
xq8_19 e8 e8 vss vss npn13G2
xq8_20 e8 e8 vss vss npn13G2
xq8_21 e8 e8 vss vss npn13G2
xq8_22 e8 e8 vss vss npn13G2
xq8_23 e8 e8 vss vss npn13G2
xq8_24 e8 e8 vss vss npn13G2
xq8_25 e8 e8 vss vss npn13G2
xq8_26 e8 e8 vss vss npn13G2
xq8_27 e8 e8 vss vss npn13G2
xq8_28 e8 e8 vss vss npn13G2
xq8_29 e8 e8 vss vss npn13G2
xq8_30 e8 e8 vss vss npn13G2
xq8_31 e8 e8 vss vss npn13G2

.ends core
