# Calibration records

Runs of the offset bench (`benches/offset.sp`: one power-up with the controller in d_cosim, the
whole circuit at transistor level from its schematics, 20 fixed-seed mismatch samples) outside
the conditions that CI judges.

## Power-up rig, before and after the CPU savings

The power-up benches ran 400 us after a 10 us ramp at reltol=1e-4 with 5 ns clock edges and a
clock that never stopped ("before", `/work`-free copy of the rig at the commit before the
change). They now run 270 us after the ramp, with 20 ns clock edges and the clock stopped 200
cycles after the ramp, at the tolerances in the README's notes ("after"). Both were run on the
same circuit, side by side on three cores each with `signoff sim signoff/empref.toml BENCH -j 3`
(tt, or the bench's corners; extracted core and pair, with logic); CPU is user plus sys of the
whole command.

BA_TABLE

## Power-up over 3 ms at tt

`make startup-long` runs bench startup at tt for 3 ms after the 10 us ramp (run_us=3000), with
the core and the OTA pair extracted. The review of the first circuit found V_REF still climbing
for about 600 us after ready there.

| figure | 400 us run (CI) | 3 ms run |
|---|---|---|
| ready | 153.5 us | 153.5 us |
| t_start | 144.4 us | 144.4 us |
| V_REF at the end | 1.1994 V | 1.1994 V |
| V_REF's move over the last 100 us | under 1 uV | under 1 uV |
| code | 16 | 16 |

The same run at 125 C and 3.6 V ends at 1.1985 V, and on the 1 ms ramp at 1.1994 V, both with
under 1 uV of drift over the last 100 us.

## 1 ms supply ramp at fast_hot

`make offset-slow-ramp` (bench offset, corner fast_hot, ramp_us=1000, schematic). This record was
made on the first circuit, before the repairs of its review (curvature preset, V_REF kick, ok
waiting for V_REF, vlogic sense), and has not been rerun since:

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
