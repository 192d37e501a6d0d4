npn13G2 beta against temperature at the density of Qc and Qd
* The shell line of target betafit swaps hbt_typ for the corner and the kit path for $PDK_ROOT.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ

* Qd: flat 250 nA a unit
izd 0 xd 250n
vbd xd bd 0
vcd xd cd 0
xqd cd bd 0 0 npn13G2

* Qc: PTAT, 250 nA a unit at 27 C
bzc 0 xc i=250n*(temper+273.15)/300.15
vbc xc bc 0
vcc xc cc 0
xqc cc bc 0 0 npn13G2

.control
set wr_singlescale
set wr_vecnames
dc temp -40 125 1
let beta_flat = i(vcd)/i(vbd)
let beta_ptat = i(vcc)/i(vbc)
let ic_flat = i(vcd)
let ic_ptat = i(vcc)
wrdata beta.txt beta_flat beta_ptat ic_flat ic_ptat
.endc
.end
