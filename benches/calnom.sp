* empref calibration without mismatch: the search's own residual (systematic offset only)
.param ramp_us=10 run_us=270 vlogic_off_us=1e6
.include $ROOT/benches/calrun.inc
