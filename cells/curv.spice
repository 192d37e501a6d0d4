* empref curvature term, base currents of Qc and Qd copied into t
.subckt curv vdd vss pb pz t preset

* feeds
xmpc gc pb vdd vdd sg13_hv_pmos w=4u l=4u ; 2 pb units, 2 I_P = 0.5 uA at 27 C
xmpd gd pz vdd vdd sg13_hv_pmos w=4u l=4u ; 2 pz units, 2 I_Z = 0.5 uA

* collector holders
xmhc gc gc cc vss sg13_hv_nmos w=40u l=1u ; wide, so its drop is just below the follower's and VCB stays near 0
xmhd gd gd cd vss sg13_hv_nmos w=40u l=1u ; twin of xmhc

* base followers
xmfc sc gc bc vss sg13_hv_nmos w=1u l=16u ; carries only the base current, about 1 nA
xmfd sd gd bd vss sg13_hv_nmos w=1u l=16u ; twin of xmfc

* Qc and Qd
xqc_0 cc bc vss vss npn13G2 ; 2 units at 250 nA each, the density of the betafit runs
xqc_1 cc bc vss vss npn13G2 ; second unit of Qc
xqd_0 cd bd vss vss npn13G2 ; same density as Qc at 27 C
xqd_1 cd bd vss vss npn13G2 ; second unit of Qd

* power-up preset
* While the start-up kicks the bias, preset pulls both sense gates down, so every gate of the two
* mirror chains starts on its conducting side and relaxes onto the base current from there. From
* the off side the nA base current alone had to slew them, for hundreds of us.
* The pull-down is a copy of pb, not a switch to vss. The chains multiply it by about 85, and a
* switch's 3.4 uA a gate came to 0.19 mA from the supply.
xmprunl runl preset vdd vdd sg13_hv_pmos w=0.5u l=0.5u ; minimum inverter
xmnrunl runl preset vss vss sg13_hv_nmos w=0.5u l=0.5u ; as xmprunl
xmpson pfeed runl vdd vdd sg13_hv_pmos w=0.5u l=0.5u ; switch, drops a few mV at the feed's current
xmpfeed pset pb pfeed vdd sg13_hv_pmos w=1u l=4u ; half a pb unit, about 0.12 uA a sense gate once pb runs
xmnset pset pset vss vss sg13_hv_nmos w=1u l=4u ; diode of the two pull-downs
xmnsoff pset runl vss vss sg13_hv_nmos w=0.5u l=0.5u ; grounds pset once preset falls
* Each pull-down has a long switch at its foot. Without it, an off pull-down leaked 9 pA at 125 C,
* 1% of the sense current, and moved V_REF by 24 uV at fast_hot.
xpresc sc pset presc vss sg13_hv_nmos w=1u l=4u ; 1:1 with xmnset
xpresd sd pset presd vss sg13_hv_nmos w=1u l=4u ; as xpresc
xswc presc preset vss vss sg13_hv_nmos w=0.5u l=20u ; long, for little leakage
xswd presd preset vss vss sg13_hv_nmos w=0.5u l=20u ; as xswc
* The preset also holds the collectors low. With the followers' drains pulled down, Qc and Qd
* have no base drive, and the holders lifted cc to 1.48 V while vdd ramped.
xclc cc preset vss vss sg13_hv_nmos w=0.5u l=2u ; sinks the 0.5 uA feed with a few mV across it
xcld cd preset vss vss sg13_hv_nmos w=0.5u l=2u ; as xclc

* Qc base current, sunk from t
* The gain of 41 is split 6 x 41/6, so that no gate carries more than about eight units per unit
* of its current. One 1:41 mirror took about 400 us to settle after power-up.
xmsc sc sc vdd vdd sg13_hv_pmos w=1u l=8u ; sense, weak inversion at 0.2 to 3 nA
xmtc nc sc vdd vdd sg13_hv_pmos w=6u l=8u ng=6 ; turned round at gain 6
xmnc nc nc vss vss sg13_hv_nmos w=6u l=8u ng=6 ; diode of the sink mirror, 6 units
xmxc t nc vss vss sg13_hv_nmos w=41u l=8u ng=41 ; sink gain M = 41 from betafit at hbt_typ

* Qd base current, sourced into t
* Split as 4 x 3 x 61/12 through an NMOS turn-round, for the same reason.
xmsd sd sd vdd vdd sg13_hv_pmos w=1u l=8u ; sense
xmtd nd sd vdd vdd sg13_hv_pmos w=4u l=8u ng=4 ; gain 4
xmnd nd nd vss vss sg13_hv_nmos w=4u l=8u ng=4 ; NMOS turn-round diode
xmud pd nd vss vss sg13_hv_nmos w=12u l=8u ng=12 ; gain 3
xmdd pd pd vdd vdd sg13_hv_pmos w=12u l=8u ng=12 ; source mirror diode, 12 units
xmxd t pd vdd vdd sg13_hv_pmos w=61u l=8u ng=61 ; source gain r M / 2 = 61 from betafit, zero slope at 27 C
.ends curv
