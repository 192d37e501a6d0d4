# Calibration records

Runs of the offset bench (`benches/offset.sp`: one power-up with the controller in d_cosim, the
whole circuit at transistor level from its schematics, 20 fixed-seed mismatch samples) outside
the conditions that CI judges.

## Power-up rig, before and after the CPU savings

"Before" is the power-up rig as it was: 400 us after a 10 us ramp, 5 ns clock edges, a clock
that never stops, and reltol=1e-4 with Sparse in every deck. "After" is the rig of commit
14da850: 270 us after the ramp (bench vlloss keeps 300 us), 20 ns clock edges, the clock stopped
200 cycles after the ramp, and the tolerances in the README's notes. Both were run on the same
circuit at tt with `signoff sim signoff/empref.toml BENCH -j 2` (extracted core and pair, with
logic), side by side on two cores each of the same machine while CI ran pinned to two others.
CPU is user plus sys of the whole command, so it includes signoff's netlisting.

| bench, runs | setting after | CPU before | CPU after | figures before | figures after |
|---|---|---|---|---|---|
| startup, tt at 3.3 V and 27 C, 10 us ramp (as `make sim`) | 3e-4, KLU | 527 s | 281 s | V_REF 1.1994 V, start-up 146.41 us, 9.4903 uA, code 32, peak 31.563 uA, VCE 0.72035 V | V_REF 1.1994 V, start-up 146.43 us, 9.4903 uA, code 32, peak 31.563 uA, VCE 0.7199 V |
| offset, samples 1 to 3 | 3e-4, KLU | 1631 s | 677 s | offset before 0.00455, -3.66954, 0.31123 mV; after 0.0288433, -0.224961, 0.177258 mV; codes 32, 25, 32; V_REF 1.182027, 1.209822, 1.184423 V; least V_REF once the loop closes 1.13075, 1.15591, 1.13316 V | offset before 0.00449, -3.66966, 0.31109 mV; after 0.0288436, -0.224961, 0.177258 mV; codes 32, 25, 32; V_REF 1.182027, 1.209822, 1.184422 V; least V_REF 1.13066, 1.15592, 1.13309 V |
| vlloss, tt | 1e-4, Sparse | 304 s | 182 s | V_REF's shift 0.224 mV, no line high | V_REF's shift 0.226 mV, no line high |
| calnom, tt | 5e-4, Sparse | 323 s | 152 s | residual 0.049893 mV, code 32, V_REF 1.1994 V, ready 155.51 us, least V_REF 1.1467 V | residual 0.049893 mV, code 32, V_REF 1.1994 V, ready 155.52 us, least V_REF 1.1465 V |

The startup run after was made while CI ran on all eight cores; at 5e-4 with Sparse, beside the
other runs, the same power-up took 243 s with the same figures (VCE 0.71962 V). KLU at 3e-4
saves little on a 10 us ramp; its gain is on the 1 ms ramps (`doc/failures.md`, "CI time").
calnom's pair was run earlier on the same circuit, two runs side by side. The figures agree to
the digits given except the offset before calibration (up to 0.15 uV), ready and the start-up
time (about 10 ns, from the slower clock edges), the largest VCE (0.7 mV), and the least V_REF
once the loop closes, a transient minimum (up to 0.2 mV). The 1 ms ramps and the other corners
were not run before and after; in CI they take the largest share of the CPU (`doc/failures.md`,
"CI time").

## Power-up over 3 ms at tt

`make startup-long` runs bench startup at tt for 3 ms after the 10 us ramp (run_us=3000), with
the core and the OTA pair extracted. The review of the first circuit found V_REF still climbing
for about 600 us after ready there.
This record was made before the six-trial search (code 16 was then mid code) and before CI's
runs were cut to 270 us, and has not been rerun since.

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
0.041 and 0.705 mV. The present six-trial search was seen to end one code off its best on this
ramp at fast_hot, in a part whose offset lay near a rounding edge, which fails the 0.35 mV of
row offset_residual.
