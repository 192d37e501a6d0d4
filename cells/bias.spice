* empref bias: beta multiplier for I_P, VBE/R share for I_Z, four rail diodes
.subckt bias vdd vss pb pz np nz kick fbo fbi

* beta multiplier
* kick is the diode node of mn1. At zero current it sits near vss, and startup pulls it up.
xmp1 kick pb vdd vdd sg13_hv_pmos w=2u l=4u       ; pb unit, copies I_P into mn1
xmp2 pb pb vdd vdd sg13_hv_pmos w=2u l=4u         ; pb reference device
xmn1 kick kick vss vss sg13_hv_nmos w=10u l=4u    ; five units wide, weak inversion at 250 nA
xmn2 pb kick sp vss sg13_hv_nmos w=80u l=4u ng=8  ; eight times mn1, sets n VT ln 8 across rp
xrp sp vss vss rppd w=0.5u l=50.3u b=9            ; about 260 kOhm, trimmed for I_P = 250 nA at 27 C

* np rail
xmp3 np pb vdd vdd sg13_hv_pmos w=2u l=4u         ; pb unit
xmn3 np np vss vss sg13_hv_nmos w=2u l=4u         ; np reference device

* I_Z summing node
* The PTAT share through mn5 and the VBE/rz share through mn6 are drawn from pz, and their
* slopes cancel, so pz's diode carries a flat current.
xmp4 pz pz vdd vdd sg13_hv_pmos w=2u l=4u         ; pz reference device
xmn5 pz np vss vss sg13_hv_nmos w=0.95u l=4u      ; about 0.49 I_P, set with rz for zero slope
xmn6 pz fbi qb vss sg13_hv_nmos w=4u l=2u          ; follower that holds VBE across rz

* VBE across rz
* q1 and mn6 form a loop with its dominant pole at q1's collector, which cq sets below the pole
* of rz's node so that the loop settles without ringing. The follower mpf lifts the collector
* by its VSG to mn6's gate, so q1's VCE is about VBE, not VBE plus mn6's VGS (1.56 V at ss and
* -40 C without it). The level above ties fbo to fbi; the bias loop bench breaks the loop there.
* On a slow supply ramp mn6 has no headroom below about 1.6 V of vdd, q1 gets no base current and
* mp7 alone would pull qc up with vdd. mpdrop keeps qc a PMOS threshold under vdd until then.
xmp7 qcs pb vdd vdd sg13_hv_pmos w=1u l=8u        ; about 65 nA collector bias
xmpdrop qc qc qcs vdd sg13_hv_pmos w=0.5u l=8u    ; narrow and long for the most drop at nA, 0.72 V at ss and -40 C
xq1 qc qb vss vss npn13G2 Nx=1                    ; one unit, VBE near 0.6 V at 27 C
xrz qb vss vss rppd w=0.5u l=232.4u b=39          ; about 4.8 MOhm, VBE/rz near 125 nA at 27 C
xcq qc vss cap_cmim w=20u l=20u                   ; about 0.6 pF compensation
xmpf vss qc fbo fbo sg13_hv_pmos w=4u l=2u        ; level shift in its own well, no body effect
xmp9 fbo pb vdd vdd sg13_hv_pmos w=1u l=8u        ; about 65 nA for the follower

* nz rail
xmp8 nz pz vdd vdd sg13_hv_pmos w=2u l=4u         ; pz unit
xmn8 nz nz vss vss sg13_hv_nmos w=2u l=4u         ; nz reference device

.ends bias
