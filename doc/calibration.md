# Calibration records

Runs of the offset bench (`benches/offset.sp`: one power-up with the controller in d_cosim, the
whole circuit at transistor level from its schematics, 20 fixed-seed mismatch samples) outside
the conditions that CI judges.

## 1 ms supply ramp at fast_hot

`make offset-slow-ramp` (bench offset, corner fast_hot, ramp_us=1000, schematic):

| figure | result |
|---|---|
| offset before calibration | -3.41 to +2.43 mV, sigma 1.58 mV |
| offset after calibration | 0.045 to 0.787 mV (worst, sample 5) |
| code | 13 to 19 |
| V_REF after calibration | 1.1736 to 1.2207 V, sigma 15.1 mV |
| least V_REF once the loop closes | 1.1113 V (sample 20) |
| hold raised | 666 to 697 us |

At fast_hot ok rises near 2.3 V, so on this ramp the whole search runs while vdd climbs from
about 2.4 to 2.7 V, before it reaches 3.0 V. The residual stays within the 1 mV of row
offset_cal all the same. The same samples at tt on the 10 us ramp, which CI runs, end between
0.041 and 0.705 mV.
