* empref offset calibration: one power-up of one mismatch sample at 27 C
.param ramp_us=10
* statistical models: each run is one sample
.lib cornerMOShv.lib mos_tt_mismatch
.include $ROOT/benches/calrun.inc
