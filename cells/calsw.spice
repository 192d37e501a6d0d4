* Calibration switches and the hold and sink currents

.subckt calsw vdd vss a b inp inn out vref pb pz np nz cal hold

* complements
xinvcp calb cal vdd vdd sg13_hv_pmos w=0.5u l=0.45u ; minimum, static logic
xinvcn calb cal vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum, static logic
xinvhp holdb hold vdd vdd sg13_hv_pmos w=0.5u l=0.45u ; minimum, static logic
xinvhn holdb hold vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum, static logic

* s_in, the same pair of switches on both inputs
* Both of inp's switches go to a, so inp sees the same charge and leakage as inn.
xinp_run inp calb a vss sg13_hv_nmos w=1u l=0.45u ; gates only behind it, small for little charge
xinp_cal inp cal a vss sg13_hv_nmos w=1u l=0.45u ; as xinp_run
xinn_run inn calb b vss sg13_hv_nmos w=1u l=0.45u ; as xinp_run
xinn_cal inn cal a vss sg13_hv_nmos w=1u l=0.45u ; as xinp_run

* s_out, open while cal
xpass out calb vref vss sg13_hv_nmos w=10u l=0.45u ; under 1 kOhm at 1.2 V, 3.0 V, so its pole with 10 pF is far above the loop

* ihold into vref while hold
xholdp hsrc pb vdd vdd sg13_hv_pmos w=20u l=4u ; 10 units of I_P for the core and curv PTAT share
xholdz hsrc pz vdd vdd sg13_hv_pmos w=6u l=4u ; 3 units of I_Z, so ihold tracks core plus curv within 1% at the three corners
xholdsw vref holdb hsrc vdd sg13_hv_pmos w=2u l=0.45u ; switch, drops a few mV

* isink gates held on local caps during cal, so out's swing never kicks np and nz
xholdnp npsink calb np vss sg13_hv_nmos w=0.5u l=0.45u ; minimum for the least charge injection
xholdnz nzsink calb nz vss sg13_hv_nmos w=0.5u l=0.45u ; minimum for the least charge injection
xcholdnp npsink vss cap_cmim w=50u l=50u ; 3.7 pF against the sinks' gate-drain kick
xcholdnz nzsink vss cap_cmim w=50u l=50u ; as xcholdnp

* isink, the twin of ihold, loads out while cal
xsinkp ssnk npsink vss vss sg13_hv_nmos w=20u l=4u ; 10 units of I_P
xsinkz ssnk nzsink vss vss sg13_hv_nmos w=6u l=4u ; 3 units of I_Z
xsinksw out cal ssnk vss sg13_hv_nmos w=2u l=0.45u ; switch

.ends calsw
