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

The records below were made before the sixth trial, with the five-bit trim, when the card's half
was the half step switched on during cal and model_offset compared codes 8 and 24 of that code.
They wait for the next `make model-records`.

`make model-records` first runs `signoff sim signoff/empref.toml model --corner tt --out
build/records/model`: bench model at tt, with the core and the OTA pair extracted and the other
blocks from their schematics. That run printed:

```
model tt: step_mv=1.0083, half_mv=0.50416, trip_mv=-0.028589, offset_mv=0.050273, gain=15.901, fit_residual_mv=0.093491, offset_fit_residual_mv=0.006193, offset_drift_uv=0, trip_width_mv=0.24165, vref_err_mv=0.21763, iq_err_ua=0.0040567, psrr_err_db=0.63721, psrr_1k_db=73.399, model_psrr_1k_db=73.399, offset_code8_mv=-8.0164, offset_code24_mv=8.117, offset_err_mv=0.054596
row model_vref, met on the schematic: 0.21763 mV (at most 1) at tt
row model_offset, met on the schematic: 0.054596 mV (at most 0.25) at tt
```

signoff prints "on the schematic" for every row of this configuration, since most blocks are not
drawn; the core and the pair were extracted here.

Its card (`build/records/model/spec/model/tt/model_params.spice`):

| parameter | value | parameter | value |
|---|---|---|---|
| v0 | 1.22854325 V | offset | 0.0502735 mV |
| slope | -7.45284e-6 V/K | step | 1.00831612 mV |
| bow | 8.33335e-4 V/K | gain | 15.9011 |
| curv | 0.0292483 V | half | 0.504158 mV |
| b0 | -1.95965e-4 | trip | -0.0285886 mV |
| b1 | -1.42546e-5 | iq0 | 9.42386 uA |
| b2 | 1.75087e-5 | iq1 | 19.864 nA/K |
| a1 | 0.0516487 | iq2 | -1.502e-12 A/K^2 |
| a2 | 7.15534e-4 | tau | 159.155 us |

The model against the transistors in the same run (bench model, tt; transistors with the core
and pair extracted, against the model with this card):

| figure | value | what it compares |
|---|---|---|
| vref_err_mv | 0.218 mV | V_REF from -40 to 125 C in 1 C steps, largest difference (row model_vref, at most 1 mV) |
| fit_residual_mv | 0.093 mV | V_REF at the five fit temperatures, largest misfit |
| offset_err_mv | 0.055 mV | offset at codes 8 and 24 against mid code, which the fit did not use (row model_offset, at most 0.25 mV) |
| psrr_err_db | 0.64 dB | supply to V_REF from 10 Hz to 100 kHz, largest difference in magnitude; 73.4 dB at 1 kHz in both |
| iq_err_ua | 0.004 uA | supply current from -40 to 125 C, largest difference |

## Calibration over a dense mismatch sweep

`make model-records` then runs `model/modelsweep.py build/records/model/spec/model/tt
build/records/model_sweep`. For each mismatch from -18.0 to +18.0 mV in 0.1 mV steps (361 cases)
it runs one `benches/logic_case.sp`: the controller in d_cosim around the model with the card
above and that mismatch, a 10 us supply ramp to 3.3 V, reset released at 1 us and a 1 MHz clock,
for 400 us at 27 C. With the sixth trial it counts a residual within a quarter step as rounded,
where the five-bit search below was judged against half a step. The final code and V_REF are
read 0.5 us before the end of the run, with ready high and cal, hold and eq low. The residual is
x(code) from the card. `build/records/model_sweep/mismatch_sweep.csv` holds every case. Every
figure below is from these runs: the model with the tt card (fitted on the extracted core and
pair) and the controller in d_cosim, 3.3 V, 27 C.

| figure | result |
|---|---|
| codes reached | 0 to 31, all 32 |
| final code as the search on the fitted thresholds gives it | 361 of 361 cases |
| mismatch that the trim covers (from the card) | -15.708 to +16.558 mV |
| largest \|residual\| inside that range | 0.525 mV (0.521 step), at -15.7 mV, code 31 |
| \|residual\| within 0.5 step (0.504 mV) | from -15.6 to +16.5 mV, except at 6 points |
| residual at -18 and +18 mV | -2.825 and +1.917 mV (codes 31 and 0) |
| V_REF after calibration inside the trim range | 1.19017 to 1.20608 V |
| V_REF after calibration over the sweep | 1.15360 to 1.22901 V |

The search ends on the highest code whose offset does not pass the threshold half + trip (0.4756
mV), so the residual lies between threshold - step (-0.5327 mV) and the threshold. That window is
not centred on zero: the comparator's own trip (-0.0286 mV) shifts it down. Where a point of the
0.1 mV grid falls within the 0.029 mV below -0.5 step, the residual passes half a step inside the
range: at -5.6, -4.6, -3.6, +6.5, +7.5 and +8.5 mV (codes 7 to 9 and 19 to 21, up to 0.5248 mV),
and at -15.7 mV. The trim covers mismatch from threshold - offset - 16 step to threshold - offset
+ 16 step, which is 0.425 mV off centre. Beyond it the code stays at 31 or 0 and the residual
grows with the mismatch.

V_REF after calibration is V_REF at 27 C plus gain times the residual's move from the mid-code
offset. In every case of the CSV it agrees with that sum within 1 uV, the CSV's resolution, so
each run has settled by its end. Half a step of residual is 8 mV of V_REF.

## V_REF against supply and temperature

The same command runs `benches/model_sweep.sp`: the model alone at mid code with cal, hold and eq
low and the card above, in one DC sweep of temperature from -40 to 125 C in 1 C steps inside a
sweep of the supply from 3.0 to 3.6 V in 50 mV steps (`dc temp -40 125 1 vsup 3.0 3.6 0.05`).
The box TC comes from `tools/boxtc.py`. `build/records/model_sweep/supply_temp.csv` holds the
2,158 points. The figures below are the model's alone, with the tt card.

| vdd | V_REF at 27 C | V_REF from -40 to 125 C | box TC |
|---|---|---|---|
| 3.0 V | 1.199380 V | 1.198602 to 1.199509 V | 4.583 ppm/C |
| 3.3 V | 1.199321 V | 1.198544 to 1.199450 V | 4.583 ppm/C |
| 3.6 V | 1.199262 V | 1.198485 to 1.199391 V | 4.583 ppm/C |

Line regulation at 27 C from 3.0 to 3.6 V: -0.196 mV/V. That is b0, since the model adds its
supply term to V_REF(T). The TC is therefore the same at every supply, and the line regulation
the same at every temperature. The transistors' V_REF of the same fit run
(`model_temp.txt`, bench model, tt, extracted core and pair) gives 5.009 ppm/C by the same box
method at 3.3 V. The model's TC is 0.43 ppm/C lower, 0.085 mV over the 165 C box, and no point
of its curve is more than 0.218 mV (vref_err_mv) from the transistors'.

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

`make model-records` took 2 min 52 s with one ngspice at a time, its prerequisites already built:
66 s for bench model, 106 s for the 361 calibration runs, and 0.1 s for the supply and temperature
sweep. The output is in `build/records/model.txt` and `build/records/model_sweep.txt`. Each case
keeps its deck and log under `build/records/model_sweep/cases`. The waveforms (2.7 MB a case) are
deleted once they have been read.
