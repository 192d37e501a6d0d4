# Crossings of process, supply and temperature

CI runs every bench at three corners: tt, slow_cold (ss MOS, wcs passives and HBTs, 3.0 V,
-40 C) and fast_hot (ff MOS, bcs passives and HBTs, 3.6 V, 125 C). The specification's ranges
allow other combinations as well, and a block can fail at one of them while both extremes pass.
Each block's shortest bench was therefore run once at the seven crossings below. These runs are
too long for CI.

These records were made before the six-trial search, the trim DAC's new unit reference, the
curvature preset fed from pb and the bias cell's PMOS diode, and `make crossings` has not been
run since.

## Crossings

| crossing | MOS | res, cap, HBT | vdd (V) | temp (C) | vlogic (V) | run as |
|---|---|---|---|---|---|---|
| slow_cold | ss | wcs | 3.0 | -40 | 1.08 | corner slow_cold |
| slow_hot_3v0 | ss | wcs | 3.0 | 125 | 1.08 | slow_cold at 125 C |
| slow_hot_3v6 | ss | wcs | 3.6 | 125 | 1.08 | slow_cold at 125 C and 3.6 V |
| fast_hot_3v0 | ff | bcs | 3.0 | 125 | 1.32 | fast_hot at 3.0 V |
| fast_cold | ff | bcs | 3.6 | -40 | 1.32 | fast_hot at -40 C |
| slow_bcs | ss | bcs | 3.0 | -40 | 1.08 | corner slow_bcs |
| fast_wcs | ff | wcs | 3.6 | 125 | 1.32 | corner fast_wcs |

`signoff sim --at` sets only supply, temperature and deck parameters, so the passives can only be
crossed with the MOS by corners of their own. `tools/crossings.toml` includes the sign-off
configuration and adds slow_bcs and fast_wcs. CI never reads it, and the sign-off configuration
keeps its three corners. The vlogic rail follows the MOS corner, as in slow_cold and fast_hot.

We picked the supply and temperature of the two passive crossings for the case that each one
stresses. In slow_bcs the resistors are low and the HBTs strong, so the core, curvature and bias
currents are at their highest while slow MOS at 3.0 V and -40 C have the least headroom. In
fast_wcs the resistors are high and the HBTs weak, so the currents are at their lowest against
the leakage of fast MOS at 125 C, and the poles set by the resistors sit lowest.

## Blocks and benches

| block | bench |
|---|---|
| core and curvature term | tc |
| reference loop and OTA | loop, psrr |
| bias cell | biasloop |
| trim DAC | trimstep |
| OTA as comparator | cmpdecide |
| calibration switches | calnom |
| start-up, level shifters, vlogic sense, controller | startup, vlloss |

`make crossings` runs them all, with every block as transistors from its schematic. The drawn
core and OTA pair are simulated from their schematics here too (`--schematic`), so no figure is
from an extraction. Every
crossing names its temperature and supply even where the corner has them, so that rows with
their own conditions (trim_step, hbt_vce, startup_slow_ramp) run once, at the crossing. The
power-up benches run on the 10 us ramp only, so the 1 ms ramp of row startup_slow_ramp is not
covered at the crossings.

Bench tc sweeps temperature itself, so only process, supply and passives set its figure, and
slow_cold and slow_hot_3v0 give the same one. `signoff sim --corner` judges every row at the
corner given, typical-only rows included. The tables below therefore hold each figure to the
row that covers every corner (tc_corners in place of tc_typ).

## Results

Every row is met at every crossing, except the typical stretch row tc_typ_stretch (10 ppm/C),
which the crossings read from 13.3 to 16.5 ppm/C and which binds only at typical.

Core, reference loop and bias cell (netlist: schematic):

| crossing | TC (ppm/C) | PSRR at 1 kHz (dB) | loop PM (deg) | loop unity gain (kHz) | bias loop PM (deg) | bias loop unity gain (kHz) |
|---|---|---|---|---|---|---|
| slow_cold | 16.46 | 74.2 | 87.5 | 38.6 | 75.9 | 416 |
| slow_hot_3v0 | 16.46 | 67.5 | 87.5 | 34.6 | 68.1 | 314 |
| slow_hot_3v6 | 15.28 | 60.3 | 87.5 | 35.0 | 67.9 | 318 |
| fast_hot_3v0 | 13.70 | 84.5 | 86.4 | 51.9 | 63.2 | 465 |
| fast_cold | 13.84 | 82.9 | 86.3 | 59.5 | 72.1 | 641 |
| slow_bcs | 13.31 | 85.9 | 86.2 | 57.2 | 71.9 | 630 |
| fast_wcs | 14.16 | 58.0 | 87.6 | 36.0 | 68.0 | 319 |
| limit | at most 40 | at least 45 | at least 55 | | at least 55 | |

Trim DAC and OTA as comparator (netlist: schematic). The comparator's trip point lies near
0.5 mV, the half step that is on during cal. Its decision time is the slower of the two
decisions at +0.2 and -0.2 mV from it, counted from the start of the trial. The controller
reads cmp about 5 us after that start.

| crossing | trim step (mV) | worst bit (LSB) | comparator trip (mV) | both decisions right | decision time (us) | rail move, trimstep / cmpdecide (mV) |
|---|---|---|---|---|---|---|
| slow_cold | 0.967 | 0.076 | 0.474 | yes | 1.35 | 0 / 0.556 |
| slow_hot_3v0 | 1.065 | 0.029 | 0.516 | yes | 1.25 | 0 / 0.118 |
| slow_hot_3v6 | 1.083 | 0.030 | 0.537 | yes | 2.00 | 0 / 0.181 |
| fast_hot_3v0 | 1.059 | 0.028 | 0.538 | yes | 2.00 | 0 / 0.148 |
| fast_cold | 0.980 | 0.074 | 0.500 | yes | 2.80 | 0 / 0.610 |
| slow_bcs | 0.979 | 0.069 | 0.487 | yes | 1.83 | 0 / 0.554 |
| fast_wcs | 1.072 | 0.031 | 0.535 | yes | 2.28 | 0 / 0.292 |
| limit | 0.9 to 1.1 | at most 0.25 | | yes | | at most 1 |

Calibration without mismatch, bench calnom (netlist: schematic, with the controller):

| crossing | offset before (mV) | offset after (mV) | code | V_REF (V) | least V_REF once the loop closes (V) |
|---|---|---|---|---|---|
| slow_cold | -0.067 | 0.041 | 16 | 1.2024 | 1.1629 |
| slow_hot_3v0 | -0.154 | 0.093 | 16 | 1.2056 | 1.1454 |
| slow_hot_3v6 | -0.155 | 0.102 | 16 | 1.2053 | 1.1458 |
| fast_hot_3v0 | -0.110 | 0.102 | 16 | 1.1943 | 1.1292 |
| fast_cold | -0.042 | 0.042 | 16 | 1.1967 | 1.1509 |
| slow_bcs | -0.043 | 0.039 | 16 | 1.1967 | 1.1500 |
| fast_wcs | -0.150 | 0.103 | 16 | 1.2050 | 1.1463 |
| limit | | at most 0.5 (typical) | | | at least 1.1 (mismatch samples) |

Start-up and loss of the logic rail, benches startup and vlloss (netlist: schematic, with the
controller). V_REF's drift over the last 100 us read below 1 uV in every power-up run:

| crossing | start-up (us) | supply current (uA) | V_REF (V) | largest HBT VCE (V) | code | V_REF shift after vlogic loss (mV) | lines high after vlogic loss |
|---|---|---|---|---|---|---|---|
| slow_cold | 158.5 | 7.28 | 1.2024 | 0.851 | 16 | 0.431 | 0 |
| slow_hot_3v0 | 142.5 | 10.28 | 1.2056 | 0.572 | 16 | 1.152 | 0 |
| slow_hot_3v6 | 142.2 | 10.43 | 1.2053 | 0.580 | 16 | 0.990 | 0 |
| fast_hot_3v0 | 139.5 | 12.59 | 1.1943 | 0.536 | 16 | 0.287 | 0 |
| fast_cold | 152.2 | 9.14 | 1.1967 | 0.814 | 16 | 0.005 | 0 |
| slow_bcs | 151.5 | 9.07 | 1.1967 | 0.807 | 16 | 0.066 | 0 |
| fast_wcs | 141.2 | 10.40 | 1.2050 | 0.576 | 16 | 0.788 | 0 |
| limit | at most 200 | at most 20 | 1.176 to 1.224 | at most 1.2 | | at most 6 | 0 |

The narrowest margins are the PSRR at fast_wcs (58.0 dB) and at slow_hot_3v6 (60.3 dB), the
bias loop's phase margin at fast_hot_3v0 (63.2 deg), and the start-up at slow_cold (158.5 us).
None of them is close to its limit.
