* empref offset calibration: one power-up of one mismatch sample at 27 C
.param ramp_us=10 run_us=270 vlogic_off_us=1e6
* Each run is one mismatch sample: signoff supplies the kit's mismatch models of every device
* (MOS, HBT, resistor, capacitor) and the sample's seed.
.include $ROOT/benches/calrun.inc
* This bench's own tolerance: at the rig's 5e-4 sample 2 stalled the time step in the HBT model,
* and at 3e-4 with the KLU solver every sample goes through (doc/failures.md).
.options reltol=3e-4 klu
