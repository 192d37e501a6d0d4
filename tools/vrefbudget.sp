V_REF of the core and curvature term alone at 27 C, for the V_REF corner budget
* The shell line of target vref-budget swaps hbt_typ for the corner and the kit path for
* $PDK_ROOT, and runs this deck in build/vrefbudget/CORNER. MOS and passives stay typical, so
* the spread printed is the HBT corners' alone.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../../../cells/core.spice
.include ../../../cells/curv.spice
.temp 27

* the bias rails from ideal currents into their reference devices, as in the OTA benches
vsup vdd 0 3.3
ipb pb 0 250n
xrefpb pb pb vdd vdd sg13_hv_pmos w=2u l=4u
ipz pz 0 250n
xrefpz pz pz vdd vdd sg13_hv_pmos w=2u l=4u

* ideal amplifier: gain 1e5 from a - b to vref, kept within the supply; b above a pulls vref down
bamp vref 0 v = max(0, min(3.3, 1.2 + 1e5*(v(a)-v(b))))
xcore vref t a b 0 core
xcurv vdd 0 pb pz t curv
.nodeset v(vref)=1.2 v(a)=0.75 v(b)=0.75 v(t)=1.1

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
op
let vref_v = v(vref)
let error_uv = 1e6 * (v(a) - v(b))
echo "vref_v = $&vref_v"
echo "amp_error_uv = $&error_uv"
.endc
.end
