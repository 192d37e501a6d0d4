* empref curvature term, base currents of Qc and Qd copied into t
.subckt curv vdd vss pb pz t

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

* Qc base current, sunk from t
xmsc sc sc vdd vdd sg13_hv_pmos w=1u l=8u ; sense, weak inversion at 0.4 to 1.2 nA
xmtc nc sc vdd vdd sg13_hv_pmos w=1u l=8u ; turned round 1:1
xmnc nc nc vss vss sg13_hv_nmos w=1u l=8u ; diode of the sink mirror, the unit that xmxc copies 41 times
xmxc t nc vss vss sg13_hv_nmos w=41u l=8u ng=41 ; sink gain M = 41 from betafit at hbt_typ

* Qd base current, sourced into t
xmsd sd sd vdd vdd sg13_hv_pmos w=1u l=8u ; sense
xmxd t sd vdd vdd sg13_hv_pmos w=61u l=8u ng=61 ; source gain r M / 2 = 61 from betafit, zero slope at 27 C
.ends curv
