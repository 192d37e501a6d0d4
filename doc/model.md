# Verilog-A model

`model/empref.va` models the whole IP, with the pins of `cells/empref.spice`. `make model`
compiles it with OpenVAF to `build/osdi/empref.osdi`. Bench model (`model/modelfit.py`) takes its
parameters from a few transistor runs at a corner, writes them as a `.model empref_fit empref_va`
card (`model_params.spice` in the run folder), and then compares the model with the transistors
on points that the fit did not use. Records too long for the transistors run on that card.

## Equations

With T in kelvin, T0 = 300.15 K, c the five-bit code on trim[4:0] (the MSB line is active low) and
h the half bit on trimh, the half-step code is C = 2c + h with mid code 32:

| part | model |
|---|---|
| V_REF at mid code | V(T) = v0 + slope (T - T0) + bow (T - T0 - T ln(T/T0)) + curv f(T/T0); f is the curvature pair's net base current from the npn13G2 fits in Beta fit and curvature sizing |
| supply to V_REF | H(s) = (b0 + b1 s + b2 s^2) / (1 + a1 s + a2 s^2) on vdd - 3.3 V, s in units of 1/tau, written as a direct term b2/a2 and a strictly proper part |
| offset at the OTA's inputs | x(C) = offset + mismatch + step (c - 16) + half h; mismatch is the sample's own offset |
| V_REF after calibration | V(T) + gain (x(C) - offset), reached through a first-order lag loop_tau; held at V(T) while hold is high |
| comparator during cal | cmp goes high when x(C) > quarter + trip, through a first-order lag cmp_tau, and is cleared while eq is high |
| supply current | iq0 + iq1 (T - T0) + iq2 (T - T0)^2 once vdd passes vdd_run |
| ok | high once vdd passes vdd_ok with the logic rail present |

The lines are read through smooth steps of their voltage against half the logic rail, because
OpenVAF is continuous-time only.

Bench model fits each group of parameters from its own transistor run:

| parameters | transistor run |
|---|---|
| v0, slope, bow, curv | V_REF of the IP at mid code at -40, 0, 27, 85 and 125 C, least squares (`benches/model_temp.sp`) |
| iq0, iq1, iq2 | the supply current at the same five temperatures, quadratic |
| b0, b1, b2, a1, a2 (tau = 1/(2 pi 1 kHz)) | supply to V_REF at 100 Hz to 10 kHz, linear rational fit (`benches/model_ip.sp`) |
| offset, gain | the IP at codes 30, 32 and 34: the offset at mid code, and V_REF against the offset (`benches/model_ip.sp`) |
| step, half | the OTA in bench trimstep's rig at codes 0, 32, 33 and 63, least squares on c and h (`benches/model_offset.sp`) |
| quarter, trip | quarter = half/2; trip is the comparator's trip in bench cmpdecide's rig at mid code less the quarter (`benches/model_trip.sp`) |

The quarter unit is on only while cal is high, and then the OTA is a comparator whose own trip
point adds to it. The two cannot be told apart in a transistor run, and only their sum places the
search's thresholds. We therefore take the quarter as half of the fitted half bit, since its
current is half a unit against the half bit's one unit, and leave the rest of the measured trip
to the comparator.

## Fit at tt

`make model-records` first runs `signoff sim signoff/empref.toml model --corner tt --out
build/records/model`: bench model at tt, with the core and the OTA pair extracted and the other
blocks from their schematics. On commit 3cdb276 that run printed:

```
model tt: step_mv=0.99786, half_mv=0.49585, quarter_mv=0.24792, trip_mv=-0.021867, offset_mv=0.049893, gain=15.898, fit_residual_mv=0.091077, offset_fit_residual_mv=0.0015645, offset_drift_uv=0.0001, trip_width_mv=0.24361, vref_err_mv=0.21315, iq_err_ua=0.0040054, psrr_err_db=0.61184, psrr_1k_db=73.649, model_psrr_1k_db=73.649, offset_code16_mv=-7.9333, offset_code49_mv=8.5287, offset_err_mv=0.051431
row model_vref, met on the schematic: 0.21315 mV (at most 1) at tt
row model_offset, met on the schematic: 0.051431 mV (at most 0.25) at tt
```

signoff prints "on the schematic" for every row of this configuration, since most blocks are not
drawn; the core and the pair were extracted here.

Its card (`build/records/model/spec/model/tt/model_params.spice`):

| parameter | value | parameter | value |
|---|---|---|---|
| v0 | 1.22774076 V | offset | 0.0498931 mV |
| slope | -7.68560e-6 V/K | step | 0.997862938 mV |
| bow | 8.1350902e-4 V/K | gain | 15.8984 |
| curv | 0.0284484695 V | half | 0.495846717 mV |
| b0 | -1.89270e-4 | quarter | 0.247923358 mV |
| b1 | -1.93602e-5 | trip | -0.0218669 mV |
| b2 | 1.77077e-5 | iq0 | 9.49077 uA |
| a1 | 0.0528282 | iq1 | 19.821 nA/K |
| a2 | 7.5172e-4 | iq2 | -1.469e-12 A/K^2 |
| tau | 159.155 us | | |

The model against the transistors in the same run (bench model, tt; transistors with the core
and pair extracted, against the model with this card):

| figure | value | what it compares |
|---|---|---|
| vref_err_mv | 0.213 mV | V_REF from -40 to 125 C in 1 C steps, largest difference (row model_vref, at most 1 mV) |
| fit_residual_mv | 0.091 mV | V_REF at the five fit temperatures, largest misfit |
| offset_err_mv | 0.051 mV | offset at codes 16 and 49 against mid code, which the fit did not use (row model_offset, at most 0.25 mV) |
| psrr_err_db | 0.61 dB | supply to V_REF from 10 Hz to 100 kHz, largest difference in magnitude; 73.6 dB at 1 kHz in both |
| iq_err_ua | 0.004 uA | supply current from -40 to 125 C, largest difference |

## Calibration over a dense mismatch sweep

`make model-records` then runs `model/modelsweep.py build/records/model/spec/model/tt
build/records/model_sweep`. For each mismatch from -18.0 to +18.0 mV in 0.1 mV steps (361 cases)
it runs one `benches/logic_case.sp`: the controller in d_cosim around the model with the card
above and that mismatch, a 10 us supply ramp to 3.3 V, reset released at 1 us and a 1 MHz clock,
for 400 us at 27 C. The final code and V_REF are read 0.5 us before the end of the run, with
ready high and cal, hold and eq low. The residual is x(code) from the card.
`build/records/model_sweep/mismatch_sweep.csv` holds every case. Every figure below is from these
runs (commit 3cdb276): the model with the tt card (fitted on the extracted core and pair) and the
controller in d_cosim, 3.3 V, 27 C.

| figure | result |
|---|---|
| codes reached | 0 to 63, all 64 |
| final code as the search on the fitted thresholds gives it | 359 of 361 cases |
| mismatch that the trim covers (from the card) | -15.790 to +16.142 mV |
| largest \|residual\| inside that range | 0.2735 mV (0.274 step), at -9.8 mV, code 51 |
| \|residual\| within 0.25 step (0.2495 mV) | from -15.7 to +16.1 mV, except at 21 points, all between -0.2500 and -0.2735 mV |
| residual at -18 and +18 mV | -2.486 and +2.084 mV (codes 63 and 0) |
| V_REF after calibration inside the trim range | 1.19418 to 1.20213 V |
| V_REF after calibration over the sweep | 1.15900 to 1.23166 V |

During cal the quarter unit sits on the other side, so the search keeps a trial when the offset
does not pass quarter + trip (0.2261 mV), and the residual lies between that threshold less
half a step (-0.2698 mV) and the threshold. The window is not centred on zero: the comparator's
own trip (-0.0219 mV) shifts it down, so residuals down to -0.27 mV are the search's rounding and
not a miss. The two cases whose final code differs from the thresholds' (mismatch -10.8 and -9.3 mV,
codes 54 and 51 against 53 and 50) lie 0.3 and 0.4 uV from a decision's threshold, where the
model's comparator, a lag on a smooth step, ends one code higher. Beyond the trim range the code stays at 63 or 0
and the residual grows with the mismatch.

V_REF after calibration is V_REF at 27 C plus gain times the residual's move from the mid-code
offset. A quarter step of residual is 4 mV of V_REF.

## V_REF against supply and temperature

The same command runs `benches/model_sweep.sp`: the model alone at mid code with cal, hold and eq
low and the card above, in one DC sweep of temperature from -40 to 125 C in 1 C steps inside a
sweep of the supply from 3.0 to 3.6 V in 50 mV steps (`dc temp -40 125 1 vsup 3.0 3.6 0.05`).
The box TC comes from `tools/boxtc.py`. `build/records/model_sweep/supply_temp.csv` holds the
2,158 points. The figures below are the model's alone, with the tt card.

| vdd | V_REF at 27 C | V_REF from -40 to 125 C | box TC |
|---|---|---|---|
| 3.0 V | 1.199375 V | 1.198532 to 1.199508 V | 4.933 ppm/C |
| 3.3 V | 1.199318 V | 1.198476 to 1.199452 V | 4.933 ppm/C |
| 3.6 V | 1.199261 V | 1.198419 to 1.199395 V | 4.933 ppm/C |

Line regulation at 27 C from 3.0 to 3.6 V: -0.189 mV/V. That is b0, since the model adds its
supply term to V_REF(T). The TC is therefore the same at every supply, and the line regulation
the same at every temperature. The transistors' V_REF of the same fit run
(`model_temp.txt`, bench model, tt, extracted core and pair) gives 5.273 ppm/C by the same box
method at 3.3 V. The model's TC is 0.34 ppm/C lower, 0.067 mV over the 165 C box, and no point
of its curve is more than 0.213 mV (vref_err_mv) from the transistors'.

## TC trim

The model takes the seven TC lines (tc6 the sign, tc5 to tc0 the magnitude) and adds the trim's
shift to V_REF. With x the drop on R1 over VT at code 0 plus the trim's change of dVBE, and s the
sinks' current times R1 over VT, sinks at e8 give x = x0 + ln(1/(1 - s/x)) and sinks at a give
x = x0 - ln(1/(1 - s/x)); V_REF moves by VT (tc_gain (x - x0) + tc_vbe ln(Q1's current / x0)),
with tc_gain = 17/2 and tc_vbe = 1 + 17/111 from the core's unit counts. Bench model fits x0 and
each sign's unit and its drift from bench model_tctrim's transistor sweeps at codes -63, -32, 0, 32
and 63 (27 C, and the full-scale codes at -40 and 125 C), and judges the model at codes -48, -16,
16 and 48, which the fit never saw, over -40 to 125 C: 0.353 mV at worst, at code -48 and 100 C,
against 1 mV (row model_tctrim; bench model, tt, extracted core, a run before the cell's last
sizing; CI's run gives the current figure). The sweeps start at 125 C and run down, since from
27 C at large negative codes an operating point can land in the core's second state. The trim's
own supply current (about 70 nA for its reference and up to 0.3 uA for the units of the bits
that are off) is not in the model.

## What the model leaves out

- Levels that are not fitted keep the defaults of `model/empref.va`: vdd_run (2.0 V), vdd_ok
  (2.3 V), cmp_width (0.01 mV), cmp_tau (0.5 us), rout (1 kOhm), and also loop_tau (3.5 us),
  line_width and rail_width. The start-up time, the supply at which ok rises, and the timing of
  V_REF's settling in a model run are therefore not the transistors'.
- The comparator's decision is a first-order lag on a smooth step at one threshold. The
  transistors' comparator trips 0.24 mV apart on a rising and on a falling input (trip_width_mv,
  bench model, tt, extracted). Its stage 2 and its slewing are not modelled.
- Under hold and cal V_REF is held at its mid-code value V(T). What the transistors' V_REF does
  during the search, held by ihold, is not fitted.
- No noise.
- One corner. The card is fitted at tt, and step, half, quarter, offset, gain and trip do not
  move with temperature or supply. A slow_cold or fast_hot record needs a fit at that corner.
  The supply term does not depend on temperature.
- The mismatch is one offset at the OTA's inputs. The core's own mismatch, which gives the PTAT
  error after calibration in TC of calibrated parts, is not in the model.

## Run

`make model-records` took 8 min 54 s with one ngspice at a time, its prerequisites already built,
while other benches ran on the machine: 253 s of it for the 361 calibration runs, and 0.1 s for
the supply and temperature sweep. The output is in `build/records/model.txt` and `build/records/model_sweep.txt`. Each case
keeps its deck and log under `build/records/model_sweep/cases`. The waveforms (2.7 MB a case) are
deleted once they have been read.
