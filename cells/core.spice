* empref bandgap core, Kuijk type
.subckt core vref t a b vss

* R0, vref to t
xr0_0 vref r0_1 vss rppd w=0.5u l=147u ; 2 x 74.8 kOhm, a large R0 keeps the curvature current small
xr0_1 r0_1 t vss rppd w=0.5u l=147u ; second half of R0

* R2a and R2b
xr2a t a vss rppd w=0.5u l=112u ; 57 kOhm, R2 + 2 R0 = 8.5 R1 sets the PTAT share of V_REF
xr2b t b vss rppd w=0.5u l=112u ; twin of R2a

* R1
xr1 b e8 vss rppd w=0.5u l=82.06u ; 41.8 kOhm, 1.32 uA PTAT a branch, length trimmed for the flat V_REF with curv in place

* R3a
xr3a_0 a r3a_1 vss rppd w=0.5u l=189.92u ; 24 x 96.6 kOhm, 2.32 MOhm, length trimmed for V_REF = 1.200 V at 27 C
xr3a_1 r3a_1 r3a_2 vss rppd w=0.5u l=189.92u
xr3a_2 r3a_2 r3a_3 vss rppd w=0.5u l=189.92u
xr3a_3 r3a_3 r3a_4 vss rppd w=0.5u l=189.92u
xr3a_4 r3a_4 r3a_5 vss rppd w=0.5u l=189.92u
xr3a_5 r3a_5 r3a_6 vss rppd w=0.5u l=189.92u
xr3a_6 r3a_6 r3a_7 vss rppd w=0.5u l=189.92u
xr3a_7 r3a_7 r3a_8 vss rppd w=0.5u l=189.92u
xr3a_8 r3a_8 r3a_9 vss rppd w=0.5u l=189.92u
xr3a_9 r3a_9 r3a_10 vss rppd w=0.5u l=189.92u
xr3a_10 r3a_10 r3a_11 vss rppd w=0.5u l=189.92u
xr3a_11 r3a_11 r3a_12 vss rppd w=0.5u l=189.92u
xr3a_12 r3a_12 r3a_13 vss rppd w=0.5u l=189.92u
xr3a_13 r3a_13 r3a_14 vss rppd w=0.5u l=189.92u
xr3a_14 r3a_14 r3a_15 vss rppd w=0.5u l=189.92u
xr3a_15 r3a_15 r3a_16 vss rppd w=0.5u l=189.92u
xr3a_16 r3a_16 r3a_17 vss rppd w=0.5u l=189.92u
xr3a_17 r3a_17 r3a_18 vss rppd w=0.5u l=189.92u
xr3a_18 r3a_18 r3a_19 vss rppd w=0.5u l=189.92u
xr3a_19 r3a_19 r3a_20 vss rppd w=0.5u l=189.92u
xr3a_20 r3a_20 r3a_21 vss rppd w=0.5u l=189.92u
xr3a_21 r3a_21 r3a_22 vss rppd w=0.5u l=189.92u
xr3a_22 r3a_22 r3a_23 vss rppd w=0.5u l=189.92u
xr3a_23 r3a_23 vss vss rppd w=0.5u l=189.92u

* R3b
xr3b_0 b r3b_1 vss rppd w=0.5u l=189.92u ; 24 x 96.6 kOhm, 2.32 MOhm, length trimmed for V_REF = 1.200 V at 27 C
xr3b_1 r3b_1 r3b_2 vss rppd w=0.5u l=189.92u
xr3b_2 r3b_2 r3b_3 vss rppd w=0.5u l=189.92u
xr3b_3 r3b_3 r3b_4 vss rppd w=0.5u l=189.92u
xr3b_4 r3b_4 r3b_5 vss rppd w=0.5u l=189.92u
xr3b_5 r3b_5 r3b_6 vss rppd w=0.5u l=189.92u
xr3b_6 r3b_6 r3b_7 vss rppd w=0.5u l=189.92u
xr3b_7 r3b_7 r3b_8 vss rppd w=0.5u l=189.92u
xr3b_8 r3b_8 r3b_9 vss rppd w=0.5u l=189.92u
xr3b_9 r3b_9 r3b_10 vss rppd w=0.5u l=189.92u
xr3b_10 r3b_10 r3b_11 vss rppd w=0.5u l=189.92u
xr3b_11 r3b_11 r3b_12 vss rppd w=0.5u l=189.92u
xr3b_12 r3b_12 r3b_13 vss rppd w=0.5u l=189.92u
xr3b_13 r3b_13 r3b_14 vss rppd w=0.5u l=189.92u
xr3b_14 r3b_14 r3b_15 vss rppd w=0.5u l=189.92u
xr3b_15 r3b_15 r3b_16 vss rppd w=0.5u l=189.92u
xr3b_16 r3b_16 r3b_17 vss rppd w=0.5u l=189.92u
xr3b_17 r3b_17 r3b_18 vss rppd w=0.5u l=189.92u
xr3b_18 r3b_18 r3b_19 vss rppd w=0.5u l=189.92u
xr3b_19 r3b_19 r3b_20 vss rppd w=0.5u l=189.92u
xr3b_20 r3b_20 r3b_21 vss rppd w=0.5u l=189.92u
xr3b_21 r3b_21 r3b_22 vss rppd w=0.5u l=189.92u
xr3b_22 r3b_22 r3b_23 vss rppd w=0.5u l=189.92u
xr3b_23 r3b_23 vss vss rppd w=0.5u l=189.92u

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

* wire loads
xcw_vref vref vss cparasitic c=50f ; pin route to the OTA output stage
xcw_t t vss cparasitic c=20f ; R0 and R2 ends, curv output
xcw_a a vss cparasitic c=30f ; across the R3a serpentine to Q1 and calsw
xcw_b b vss cparasitic c=30f ; across the R3b serpentine to R1 and calsw
xcw_e8 e8 vss cparasitic c=40f ; spread over the 6 x 6 HBT array
.ends core
