* empref calibration without mismatch: the search's own residual (systematic offset only)
.param ramp_us=10
.include $ROOT/benches/calrun.inc
