* empref PSRR: V_REF against the supply pin at 1 kHz, 10 pF on V_REF
.include $ROOT/benches/static.inc

.control
op
print v(vref)
ac dec 20 10 1meg
let rejection = db(v(vdd) / v(vref))
wrdata psrr.txt rejection
meas ac psrr_1k_db find rejection at=1k
.endc
