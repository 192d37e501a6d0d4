* OTA block benches: supply through 10 Ohm and the four bias rails from ideal currents into
* their reference devices, in place of the bias cell
vsup supply 0 {vdd}
rsup supply vdd 10

* bias rails from ideal currents into the reference devices, I_P as absolute T
bpb pb 0 i=250n*(temper+273.15)/300.15
xrefpb pb pb vdd vdd sg13_hv_pmos w=2u l=4u
ipz pz 0 250n
xrefpz pz pz vdd vdd sg13_hv_pmos w=2u l=4u
bnp vdd np i=250n*(temper+273.15)/300.15
xrefnp np np 0 0 sg13_hv_nmos w=2u l=4u
inz vdd nz 250n
xrefnz nz nz 0 0 sg13_hv_nmos w=2u l=4u
