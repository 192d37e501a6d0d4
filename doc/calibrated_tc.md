# TC of calibrated parts

The controller nulls the OTA's input offset once, at power-up, and then holds the code. The
binding TC rows are judged on the nominal part at mid code. This record shows the TC that
mismatch samples have after their own calibration at 27 C, with the code held from -40 to 125 C.
These runs are too long for CI.

## How a sample is run

Bench caltc (`benches/caltc.sp`, configuration `tools/caltc.toml`) runs one mismatch sample per
run, at typical and 3.3 V, with every analog block as transistors from its schematic:

1. The part powers up at 27 C with the controller in d_cosim, as in bench calnom: 10 us supply
   ramp, 1 MHz clock, the logic rail through the standard-cell buffers. ready rises at about
   154 us, and the code is read from the trim lines at 179 us.
2. The circuit is reset, which keeps the sample's mismatch. The trim lines are then cut from the
   controller's buffers and held at the found code by sources through 1 kOhm. At DC the
   controller sits in reset, so cal, hold and eq are low and the loop is closed, as in the static
   rig of bench tc.
3. An operating point at mid code gives V_REF before calibration, and one at the held code gives
   V_REF after it. Each must agree within 2 mV with the transient (before hold is raised, and at
   the end). Otherwise no sweep is written and the run fails, because an operating point found
   from scratch can land in a false state.
4. V_REF is swept from 27 C down to -40 C and up to 125 C in 1 C steps, and `tools/boxtc.py`
   gives the box-method TC.

The search is therefore the controller's own, on transistors, and not a model of it. Without
mismatch the part calibrates to code 16, as in benches calnom and startup, and its TC equals
bench tc's figure at typical (5.01 ppm/C).

The reset in step 2 matters. A dc sweep run straight after the transient, on the nominal part,
found 1.38 V at 27 C while the operating point before it found the right 1.1994 V.

## Results

`make calibrated-tc` (bench caltc, corner tt, schematic, signoff's fixed seeds 1 to 6; the
nominal part from the same bench with no samples):

| sample | code | V_REF before calibration (V) | V_REF after calibration (V) | TC (ppm/C) |
|---|---|---|---|---|
| nominal | 16 | 1.19941 | 1.19941 | 5.01 |
| 1 | 17 | 1.19875 | 1.21479 | 51.6 |
| 2 | 17 | 1.21020 | 1.22533 | 67.3 |
| 3 | 16 | 1.19257 | 1.19257 | 24.6 |
| 4 | 15 | 1.19659 | 1.17938 | 55.0 |
| 5 | 15 | 1.23115 | 1.21877 | 60.4 |
| 6 | 19 | 1.14829 | 1.19888 | 20.7 |

Four of the six samples (1, 2, 4 and 5) exceed the specification's 25 ppm/C. Row calibrated_tc
of `tools/caltc.toml` holds each sample to that limit, and it fails.

Each code step moves V_REF by 12 to 17 mV, the loop's gain on an offset at the OTA's inputs. The operating points agreed with the transient within 1.4 mV before hold and within
0.005 mV at the end.

## Where the error comes from

Subtracting the nominal sweep from each sample's sweep shows what calibration leaves behind:

| sample | at -40 C (mV) | at 27 C (mV) | at 125 C (mV) |
|---|---|---|---|
| 1 | +11.6 | +15.4 | +22.2 |
| 2 | +20.8 | +25.9 | +34.8 |
| 3 | -4.4 | -6.8 | -8.9 |
| 4 | -15.5 | -20.0 | -25.9 |
| 5 | +14.2 | +19.4 | +26.6 |
| 6 | -1.6 | -0.5 | +2.8 |

In samples 1 to 5 the error grows in proportion to absolute temperature (a straight line through
0 K within 4 mV, with less than 0.5 mV left over). It is a PTAT error of the core, in the
difference of the two HBTs' V_BE or in the resistor ratio that scales it. The offset calibration
nulls only the OTA's offset, so this error stays. A PTAT error of 1 mV at
27 C adds about 0.55 mV over the range, about 2.8 ppm/C, so a part whose calibrated V_REF lies
more than about 7 mV from nominal misses 25 ppm/C. V_REF after calibration spreads by 18.5 mV
sigma in the samples of bench offset (row vref_sigma, `make vref-sigma`), so most parts do.

Sample 6 is the exception. Its V_REF lies on nominal at 27 C, but the error still rises by
4.4 mV from -40 to 125 C, and that part of it is not PTAT. Three trim steps corrected about 3 mV
of offset there. These runs do not separate whether the trim and the offset that it cancels
drift apart over temperature, or whether the resistors add the slope.

## After the six-trial search and the flat trim step

`make calibrated-tc` was run again on commit 3cdb276 (six-bit code with the 0.5 mV half bit, the
trim DAC's unit reference of I_Z less a share of I_P; bench caltc, corner tt, schematic,
signoff's fixed seeds 1 to 6). The netlist's device list has changed since the record above, so
signoff's samples of the same seeds draw other mismatch, and the two tables compare spreads, not
parts. The nominal part calibrates to code 32 of 0 to 63 and reads 5.27 ppm/C.

| sample | code | V_REF before calibration (V) | V_REF after calibration (V) | TC (ppm/C) | error at -40 / 27 / 125 C (mV) |
|---|---|---|---|---|---|
| 1 | | | | no value: ngspice stopped with "timestep too small" at 8.72 us in the bias cell's q1 | |
| 2 | 33 | 1.18215 | 1.19048 | 24.4 | -7.0 / -8.9 / -11.4 |
| 3 | 28 | 1.22216 | 1.19473 | 28.4 | -2.0 / -4.7 / -7.3 |
| 4 | 29 | 1.22705 | 1.20203 | no value: the operating point before calibration was 2.16 mV off the transient, over the bench's 2 mV, so no sweep was run | |
| 5 | 32 | 1.18119 | 1.18119 | 44.9 | -14.8 / -18.2 / -23.1 |
| 6 | 34 | 1.19008 | 1.20640 | 16.7 | +5.5 / +7.0 / +9.2 |

Two of the four samples with a value exceed 25 ppm/C, and row calibrated_tc of
`tools/caltc.toml` fails (two runs gave no value). The error is again nearly PTAT and grows
with the part's distance from nominal V_REF at 27 C, as above: the offset null leaves the core's
own mismatch, which the TC trim is to take out. The old record's samples 1 to 6 gave 51.6, 67.3,
24.6, 55.0, 60.4 and 20.7 ppm/C.
