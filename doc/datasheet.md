# empref datasheet

empref is a 1.2 V bandgap reference for IHP SG13G2, delivered as a hard IP with its offset
controller. It runs from a 3.0 to 3.6 V supply over -40 to 125 C on about 9.5 uA at 3.3 V and
27 C. A Kuijk core of npn13G2 transistors sets V_REF, and the base current of an npn13G2 fed a
PTAT current takes out about half of the core's curvature (exponential curvature compensation).
A two-stage Miller OTA closes the loop. At every power-up a SystemVerilog controller nulls the
OTA's offset by a successive-approximation search over a six-bit trim code (five 1 mV bits and
a 0.5 mV half bit), with the OTA as the comparator, then closes the loop and holds the code. The
offset left after calibration is within about a quarter of a millivolt where the search runs at
the final supply (bench offset, tt, 27 C, 10 us ramp); on a slow ramp the search can run before
vdd reaches 3.0 V, and a part near a rounding edge of the search can then end one code off, as
one did at fast_hot on the 1 ms ramp, beyond the project's 0.35 mV (row offset_residual) but
within the specification's 1 mV.

V_REF is not buffered. The benches load it with 10 pF and no DC current; an ADC or bias
generator that draws current from it needs a buffer of its own.

## Pins

The analog part (cell `empref`, `cells/empref.spice`):

| pin | direction | domain | range | function |
|---|---|---|---|---|
| vdd | supply | | 3.0 to 3.6 V | analog supply |
| vss | ground | | 0 V | analog and logic ground |
| vlogic | supply | | 1.08 to 1.32 V | the controller's rail; while it is missing, every control line is forced low |
| vref | output | vdd | 1.2 V | reference output, 10 pF load |
| trim4 to trim0 | input | vlogic | | the five 1 mV bits, trim4 active low |
| trimh | input | vlogic | | the 0.5 mV half bit: code = {~trim4, trim3..trim0, trimh} in half steps, all low is code 32 |
| cal | input | vlogic | | OTA inputs shorted at the core's common mode, output cut from V_REF, quarter step on |
| hold | input | vlogic | | ihold into V_REF while the OTA is cut |
| eq | input | vlogic | | equalises the OTA's first stage at the start of a trial |
| cmp | output | vlogic | | the OTA's decision during cal |
| ok | output | vlogic | | the bias runs, vdd is high enough and V_REF is up |
| tc6 to tc0 | input | vlogic | | the TC trim code from the controller: tc6 the sign, tc5 to tc0 the magnitude, all low is code 0 (untrimmed) |

The controller (`rtl/empref_ctrl.sv`, on vlogic) adds clk (1 MHz), rst_n (asynchronous, active
low) and ready (search done, code held), and takes the TC code tc[6:0] from the chip's
non-volatile memory, which it forwards on tcl[6:0] to the pins tc6 to tc0 from the end of its
settle state. Its trim, trimh, cal, hold and eq outputs and its ok and cmp inputs connect to the
pins of the same name. `doc/controller.md` has its sequence.

## Operating conditions

| condition | min | typical | max |
|---|---|---|---|
| supply vdd | 3.0 V | 3.3 V | 3.6 V |
| temperature | -40 C | 27 C | 125 C |
| logic rail vlogic | 1.08 V | 1.2 V | 1.32 V |
| clock | | 1 MHz | |
| supply ramp | 10 us | | 1 ms |
| load on vref | | 10 pF | |

The corners that every row is judged at are tt (tt MOS, typical passives and HBTs, 3.3 V, 27 C,
vlogic 1.2 V), slow_cold (ss, wcs, 3.0 V, -40 C, 1.08 V) and fast_hot (ff, bcs, 3.6 V, 125 C,
1.32 V).

## Power-up

The start-up cell kicks the bias and V_REF as the supply rises. ok rises once the bias runs,
vdd is high enough and the V_REF kick has ended, and the controller then runs its sequence from
the 1 MHz clock: 40 cycles for the loop to settle at mid code, 4 with hold raised, 24 more with
cal, six trials of 6 cycles each (eq for the first), 8 to close the loop and 32 for the OTA to
take the core's current again. ready rises 146 cycles after ok. With a 10 us supply ramp at tt,
hold is high from 51.5 to 123.5 us, cal from 55.5 to 115.5 us, and ready rises at 155.5 us
(bench startup, tt, extracted core and OTA pair, with logic).

![power-up](plots/powerup.png)

Start-up time counts from the supply reaching 3.0 V to the later of ready and V_REF's last
entry into a band of 0.5% around its final value. It is 146.4 us at tt, 147.5 us at slow_cold
and 146.2 us at fast_hot on the 10 us ramp (row startup in Figures). On the 1 ms ramp
calibration ends before the supply reaches 3.0 V at tt and fast_hot (0 us), and 43.5 us after it
at slow_cold (row startup_slow_ramp). Both are from CI's run of commit c60367e.

ok falling, or rst_n, clears the controller at once, even with the clock stopped: ready falls,
the loop closes at mid code, and a whole new search runs once both are high and the clock runs.

## Figures

Every row of the specification, and the project's own rows, at each corner. The table was
printed by `tools/datasheet_table.py` from the run named below it and pasted here. The netlist
column names what is simulated: "extracted" is the core and the OTA pair as extracted from
their layout, with every other block from its schematic; "with logic" adds the controller in
d_cosim. Where a row has its own conditions (trim_step at -40, 27 and 125 C, say), the range
over them is given.

| row | limit | tt | slow_cold | fast_hot | bench | netlist |
|---|---|---|---|---|---|---|
| tc_typ | <= 25 ppm/C | 5.273 |  |  | tc | extracted |
| tc_corners | <= 40 ppm/C | 5.273 | 16.07 | 14.21 | tc | extracted |
| tc_typ_stretch (stretch) | <= 10 ppm/C | 5.273 |  |  | tc | extracted |
| offset_cal | <= 1.0 mV | 0.008228 to 0.2411 |  |  | offset | extracted, with logic |
| offset_precal (stretch) | reported | 1.482 |  |  | offset | extracted, with logic |
| vref_sigma (stretch) | <= 0.004 V | 0.01624 |  |  | offset | extracted, with logic |
| iq | <= 20 uA | 9.49 |  |  | startup | extracted, with logic |
| iq_corners | <= 20 uA | 9.49 | 7.344 | 12.87 | startup | extracted, with logic |
| startup | <= 200 us | 146.4 | 147.5 | 146.2 | startup | extracted, with logic |
| startup_slow_ramp | <= 200 us | 0 | 43.51 | 0 | startup | extracted, with logic |
| vref_typ | 1.188 to 1.212 V | 1.199 |  |  | startup | extracted, with logic |
| vref_corners | 1.176 to 1.224 V | 1.199 | 1.202 | 1.194 | startup | extracted, with logic |
| hbt_vce | <= 1.2 V | 0.5377 | 0.5616 | 0.5274 | startup | extracted, with logic |
| psrr | >= 45 dB | 73.58 | 74.15 | 75.65 | psrr | extracted |
| pm | >= 55 deg | 86.8 | 87.39 | 86.41 | loop | extracted |
| model_vref | <= 1.0 mV | 0.2132 |  |  | model | model against extracted |
| logic_bench | <= 0 cases | 0 |  |  | logic | RTL around the model |
| logic_reset | <= 0 outputs | 0 |  |  | logic | RTL around the model |
| flow_violations | <= 0 violations | 0 |  |  | flow | routed netlist |
| slack_slow | >= 0 ns | 0.3851 |  |  | flow | routed netlist |
| slack_fast | >= 0 ns | 0.1347 |  |  | flow | routed netlist |
| ok_cycle | <= 0 cases | 0 |  |  | ctrl | RTL |
| cal_nominal | <= 0.5 mV | 0.04989 |  |  | calnom | extracted, with logic |
| offset_residual | <= 0.35 mV | 0.008228 to 0.2411 |  |  | offset | extracted, with logic |
| cal_close | >= 1.1 V | 1.127 to 1.182 |  |  | offset | extracted, with logic |
| cmp_decide | >= 1 decisions | 1 | 1 | 1 | cmpdecide | extracted pair |
| trim_step | 0.9 to 1.1 mV | 0.9975 to 0.9998 | 0.9916 to 0.9927 | 1.01 to 1.016 | trimstep | extracted pair |
| trim_bits | <= 0.25 LSB | 0.02552 to 0.07882 | 0.02559 to 0.08 | 0.02588 to 0.07832 | trimstep | extracted pair |
| trim_step_flat | <= 1 % | 0.0002691 to 0.2335 | 1.345e-05 to 0.1119 | 7.161e-05 to 0.5642 | trimstep | extracted pair |
| lu_b | <= 0 violations | 0 |  |  | rules | GDS |
| wide_metal_spacing | <= 0 violations | 0 |  |  | rules | GDS |
| vref_settled | <= 0.6 mV | 0.001 | 0 | 0.001 | startup | extracted, with logic |
| vref_settled_samples | <= 0.6 mV | 0 to 0.001 |  |  | offset | extracted, with logic |
| hbt_vce_corners | <= 1.2 V | 0.7201 | 0.8518 | 0.5274 | startup | extracted, with logic |
| hbt_vce_slow_ramp | <= 1.2 V | 0.6903 | 0.8097 | 0.5118 | startup | extracted, with logic |
| idd_peak | <= 50 uA | 32.38 | 49.16 | 19.98 | startup | extracted, with logic |
| idd_peak_slow_ramp | <= 50 uA | 19.98 | 19.72 | 21.86 | startup | extracted, with logic |
| bias_pm | >= 55 deg | 71.63 | 76.05 | 63.23 | biasloop | extracted |
| vlogic_loss | <= 6 mV | 0.206 | 0.016 | 0.259 | vlloss | extracted, with logic |
| vlogic_loss_lines | <= 0 lines | 0 | 0 | 0 | vlloss | extracted, with logic |
| trimstep_rails | <= 1 mV | 0 to 0 | 0 to 0 | 0 to 0 | trimstep | extracted pair |
| trimstep_bias_runs | >= 0.5 V | 0.7612 to 0.8575 | 0.7991 to 0.9023 | 0.726 to 0.8144 | trimstep | extracted pair |
| cmpdecide_bias_runs | >= 0.5 V | 0.8236 | 0.901 | 0.7249 | cmpdecide | extracted pair |
| cmpdecide_rails | <= 1 mV | 0.333 | 0.556 | 0.283 | cmpdecide | extracted pair |
| model_offset | <= 0.25 mV | 0.05143 |  |  | model | model against extracted |
| model_tctrim | <= 1 mV | 0.2878 |  |  | model | model against extracted |
| tc_trim_monotonic | >= 0.3 mV | 0.6821 | 0.6724 | 0.7006 | tcstep | extracted |
| tc_trim_step_max | <= 1.5 mV | 1.024 | 0.9964 | 1.06 | tcstep | extracted |
| tc_trim_range | >= 50 mV | 52.05 | 50.91 | 53.58 | tcstep | extracted |
| tc_trim_shape | <= 5 % | 1.037 | 0.6807 | 1.48 | tcstep | extracted |
| tc_trim_sweep_start | <= 0.1 mV | 0 | 0.0023 | 0.0044 | tcstep | extracted |
| startup_tc_trim | <= 200 us | 146.4 to 146.4 | 147.5 to 147.5 | 146.2 to 146.2 | startup | extracted, with logic |
| iq_tc_trim | <= 20 uA | 9.554 to 9.574 | 7.39 to 7.405 | 12.96 to 12.99 | startup | extracted, with logic |
| vref_settled_tc_trim | <= 0.6 mV | 0 to 0 | 0 to 0 | 0 to 0 | startup | extracted, with logic |
| trimmed_tc_corners | <= 10 ppm/C | 3.946 | 6.482 | 7.512 | tc | extracted |
| trimmed_tc_search | -0.75 to 0.75 mV | -0.04066 | 0.2462 | -0.2337 | tc | extracted |
| tc_trim_monotonic_tt | >= 0.3 mV | 0.6821 |  |  | tcstep | extracted |
| trimmed_tc | <= 25 ppm/C | 2.871 to 27.79 |  |  | offset | extracted, with logic |
| trimmed_tc_stretch (stretch) | <= 10 ppm/C | 2.871 to 27.79 |  |  | offset | extracted, with logic |

startup_slow_ramp reads 0 where calibration has ended before the supply reaches 3.0 V.

The plots below were made by `make datasheet-plots` (`tools/datasheet_plots.py`) from the run of
commit 14da850, before the TC trim, except the drawn core (`make layout-png`) and the trimmed
curves of the TC trim (`make datasheet-plots DATASHEET_RUNS=build/records/tc_trim_record
DATASHEET_ONLY=trimmed_tc`, from the power-up record of commit 5f68750); the others have not been
made again.

Run of the table: `signoff run signoff/empref.toml` in CI's `.ci/run` on a clean clone of commit
c60367e, on 8 cores, with an empty HOME.

## Calibration

Bench offset runs 20 fixed-seed mismatch samples at tt and 27 C, each a whole power-up with the
controller (extracted core and OTA pair, with logic):

| figure | before calibration | after calibration |
|---|---|---|
| offset at the OTA's inputs, sigma | 1.67 mV | 0.14 mV |
| offset at the OTA's inputs, worst | 3.67 mV | 0.26 mV (limit 1 mV, own row 0.35 mV) |
| V_REF, mean | 1.1954 V | 1.1928 V |
| V_REF, sigma | 30.5 mV | 12.5 mV (stretch limit 4 mV) |
| V_REF, range | 1.1270 to 1.2635 V | 1.1567 to 1.2098 V |
| codes reached (of 0 to 63, mid 32) | | 25 to 37 |

Run: CI's `.ci/run` on a clean clone of commit 14da850, before the TC trim (bench offset, tt, 20
samples, sigma over the samples with n - 1). "Before calibration" is the offset at mid code and
V_REF with it, read in closed loop just before hold rises. CI's run of c60367e, with the TC trim
at code 0, gives 1.48 mV sigma before calibration, at most 0.241 mV after it and 16.24 mV of
V_REF sigma (Figures). The residual in this table is that of the 10 us ramp; on a slow ramp the
search can run below 3.0 V and end one code off, as a part near a rounding edge did at fast_hot on
the 1 ms ramp, beyond the project's 0.35 mV (row offset_residual) but within the specification's
1 mV.

![offset before and after calibration](plots/offset_calibration.png)

The residual offset is multiplied by the loop's gain, about 16 mV of V_REF for each mV, and the
HBTs' area mismatch moves the core itself. `doc/failures.md` ("Stretch rows") splits the V_REF
sigma into the two.

The calibration trims the OTA's offset only. The TC of calibrated mismatch samples, with the
code found at 27 C held over temperature, is 24.4, 28.4, 44.9 and 16.7 ppm/C in four of six
samples (make calibrated-tc, bench caltc, tt, schematic, commit 3cdb276; one run stopped in the
simulator and one failed its own operating-point check), against 5.3 ppm/C for the nominal part.
The error is PTAT, from the core's HBT mismatch, about 2.8 ppm/C for each mV of V_REF off
nominal at 27 C (`doc/calibrated_tc.md`). Two of the four miss the specification's 25 ppm/C, so
the specification's TC holds for the nominal part at each corner, not for each part after
calibration. The TC trim (below) takes that PTAT error out at test.

## TC trim

A one-temperature PTAT trim at test, beyond the specification: every row of the specification
is held at TC code 0 (`doc/tctrim.md`).

- **Pins.** tc[6:0] into the controller, from the chip's non-volatile memory: tc6 the sign,
  tc5 to tc0 the magnitude, all low code 0. The controller forwards the code from the end of its
  settle state and clears it whenever ok or rst_n falls, since a large negative code applied while
  the loop comes up can hold the core in a second state near 0.74 V. While vlogic is absent the
  lines are forced low and the part runs untrimmed.
- **What it does.** Sinks copied from I_P take a fraction of the core's branch current from Q8
  (positive codes, V_REF up) or from Q1 (negative codes, V_REF down); the shift of V_REF is PTAT,
  so setting V_REF to its target at 27 C also takes out a PTAT tilt over temperature.
- **Steps and range** (bench tcstep, operating points at 27 C at each corner's process and
  supply, extracted core; CI run of commit c60367e): least step
  0.68, 0.67 and 0.70 mV (tt, slow_cold, fast_hot), largest 1.02, 1.00 and 1.06 mV over codes -63
  to +63, a reach of at least 50.9 mV each way, and the full-scale shift at -40 and 125 C within
  1.48% of its 27 C value times T / 300.15 K.
- **Test program.** Power the part up at 27 C and let it calibrate, then search the code: from
  V_REF at code 0, the first code is (1.20029 V - V_REF) over 0.87 mV (up) or 0.89 mV (down),
  clamped to -63 to +63; step the code one at a time towards the target until V_REF passes it,
  and keep the nearer of the last two codes. The target, 1.20029 V, is V_REF at the code at which
  the typical part's box TC is least. Write the code to the chip's memory.
- **Trimmed TC.** At the corners (bench tc, no mismatch): 3.95, 6.48 and 7.51 ppm/C at tt, slow_cold and fast_hot at codes +1, -5 and +4, against 5.27, 16.07 and 14.22 ppm/C untrimmed (bench tc, extracted core, CI run of commit c60367e). Over 20 mismatch
  samples at tt (bench offset, each trimmed at 27 C with its own offset code): worst 27.8 ppm/C
  (one sample), mean 8.4 and median 6.4 ppm/C, 16 of 20 within 10 ppm/C and 19 of 20 within the
  specification's 25 ppm/C (CI run of commit c60367e), against 16.7 to 67.3 ppm/C calibrated but
  untrimmed (`doc/calibrated_tc.md`).
- **Start-up and supply current at full-scale code** (bench startup, codes -63 and +63, every
  corner): start-up 146.2 to 147.5 us, supply current 7.39 to 12.97 uA after calibration.
- **Floor.** A flat error at 27 C becomes a tilt of 0.55 of its size over -40 to 125 C once the
  PTAT trim cancels it: half a TC step (0.44 mV) leaves about 1.2 ppm/C, the offset search's
  residual (up to 0.25 mV at the OTA's inputs, about 4 mV at V_REF) up to about 11 ppm/C, and the
  offset DAC's step drift (0.56% over temperature) about 0.3 mV for each code from mid.
- **Power-up at another temperature.** The TC code is found at 27 C, and the controller searches
  the offset code again at every power-up. Powered up again at -40 and at 125 C with their 27 C
  TC code, 1 of the 20 samples at -40 C and 2 of 19 at 125 C ended one offset code away from
  their 27 C code, and V_REF 8.44 to 8.64 mV off their trimmed curve (worst +8.635 mV, sample 5 at
  -40 C): they are the three whose residual offset at 27 C lay within 0.035 mV of the search's
  rounding edge. Every other power-up ended within 5 uV of its sample's trimmed curve. One
  power-up (sample 9 at 125 C) stopped in the simulator; a fresh run of it kept its code
  (The TC trim, section The power-up record: make tc-trim-record, bench tcpowerup, tt, extracted
  core and OTA pair, with logic, commit 5f68750).

![V_REF of the 20 trimmed samples against temperature](plots/trimmed_tc.png)

V_REF of the 20 mismatch samples, each at its own offset code and the TC code of the test
program's search at 27 C, with V_REF after the power-ups at -40 and 125 C as circles (make
tc-trim-record, bench tcpowerup, tt, extracted core and OTA pair, with logic, commit 5f68750).

## Temperature, supply and frequency

![V_REF against temperature](plots/vref_temperature.png)

![PSRR](plots/psrr.png)

PSRR is 73.6 to 75.2 dB at 1 kHz. It falls through 45 dB near 20 kHz and bottoms out at about 32 dB
near 200 kHz, where the loop no longer holds V_REF.

![loop gain and phase](plots/loop.png)

The loop crosses unity at 39 to 53 kHz with 86 to 87 degrees of margin (bench loop, extracted
core and OTA pair). The bias cell's own loop has 63 to 76 degrees (bench biasloop). These
figures are from CI's run of commit 14da850 at tt, slow_cold and fast_hot.

## Crossings

Each block's shortest bench was also run at the seven crossings of process, supply, temperature
and passives that the specification's ranges allow (`doc/crossings.md`, schematic). Every row is
met at every crossing. The narrowest margins there are the PSRR at fast_wcs (58.0 dB) and at
slow_hot_3v6 (60.3 dB), the bias loop's phase margin at fast_hot_3v0 (63.2 degrees) and the
start-up at slow_cold (158.5 us). The typical stretch row tc_typ_stretch reads 13.3 to
16.5 ppm/C there, and binds only at typical. That record was made before the six-trial search, the flat trim step
and the power-up repairs, and has not been rerun since.

## HBT stress

Largest collector-emitter voltage of any npn13G2 through power-up, calibration and the settled
state (bench startup, extracted core and OTA pair, with logic):

| conditions | tt | slow_cold | fast_hot |
|---|---|---|---|
| the corner's own supply and temperature, 10 us ramp (row hbt_vce_corners) | 0.720 V | 0.851 V | 0.529 V |
| 3.6 V and 125 C, 10 us ramp (row hbt_vce) | 0.538 V | 0.562 V | 0.529 V |
| the corner's own, 1 ms ramp (row hbt_vce_slow_ramp) | 0.690 V | 0.810 V | 0.513 V |

Run: CI's `.ci/run` on a clean clone of commit 14da850. On the 1 ms ramp a PMOS diode holds the
bias cell's q1 collector a threshold under vdd until the cell has headroom; without it q1 saw
1.575 V at slow_cold.

## Power-up supply current

The largest supply current averaged over 1 us through power-up and calibration (bench startup)
is 32.4, 49.2 and 20.0 uA at tt, slow_cold and fast_hot on the 10 us ramp, and at most 21.9 uA
on the 1 ms ramp, against 50 uA (rows idd_peak and idd_peak_slow_ramp). The curvature term's
preset is fed from a copy of pb, so it draws a bias current, not the 0.19 mA of a preset from
vdd. The margin at slow_cold is 0.84 uA (CI run of commit c60367e): the TC trim's reference
stack hangs four pb gates on the rail that the start-up cell's kick pulls down, where the first
cell's 32 lengthened the kick and read 53.8 uA.

## Area

| block | drawn | size |
|---|---|---|
| core (npn13G2 core and its rppd resistors) | yes, DRC and LVS clean | 80.5 x 198.6 um, 15,983 um2 |
| OTA input pair with dummies | yes, DRC and LVS clean | 21.3 x 11.2 um, 238 um2 |
| controller | placed and routed by the stock flow | die 113.3 x 113.3 um, 3,322 um2 of cells |
| curvature term, OTA, trim DAC, bias, start-up, switches, shifters | not drawn | |

![drawn core](../layout/core_layout.png)

## Model

`model/empref.va` is a Verilog-A model of the analog part with the same pins, compiled by
OpenVAF for ngspice. Bench model fits its parameters at tt from a few transistor runs (V_REF at
-40, 0, 27, 85 and 125 C, the supply's transfer at 100 Hz to 10 kHz, the OTA's offset at codes
0, 32, 33 and 63 of the six-bit code, the comparator's trip) and compares it with the extracted transistors elsewhere:

| figure | value | limit |
|---|---|---|
| V_REF, model against transistors, -40 to 125 C in 1 C steps | 0.213 mV | 1 mV |
| V_REF fit residual at its five temperatures | 0.091 mV | |
| offset at codes 16 and 49, relative to mid code | 0.051 mV | 0.25 mV (own row) |
| PSRR, 10 Hz to 100 kHz | 0.61 dB | |
| supply current, -40 to 125 C | 0.004 uA | |

Run: bench model in CI's `.ci/run` on a clean clone of commit 14da850, tt.
`doc/model.md` gives its equations, what it leaves out, and the records made with it.

## Controller

| check | result | limit |
|---|---|---|
| bench logic: 197 cases around the model, on both sides of every one of the 63 thresholds, and the reset search | 0 failed | 0 |
| Icarus reset test: outputs unknown after reset and release | 0 | 0 |
| stock OpenROAD flow: routing and antenna violations | 0 | 0 |
| worst slack at the slow corner, 5% derate | 0.384 ns | at least 0 |
| worst slack at the fast corner, 5% derate | 0.135 ns (hold) | at least 0 |

The flow's figures come from `flow/run.sh` (slow 1.08 V 125 C and fast 1.32 V -40 C Liberty,
1 MHz clock). The controller has 222 cells before fill (3,322 um2).

## Known limits

These are open and listed in `signoff/pending`:

| item | what is open |
|---|---|
| vref_sigma (stretch, out of reach) | 16.24 mV sigma after calibration against 4 mV (bench offset, tt, 20 samples, CI run of c60367e). The residual of the six-trial search, at most 0.241 mV in that run, moves V_REF by at most about 4 mV at the loop's gain of about 16 mV for each mV, so the core's HBT mismatch gives most of it. |
| trimmed_tc | one of the 20 trimmed mismatch samples reads 27.8 ppm/C against 25 ppm/C (bench offset, tt, CI run of c60367e). Most of it is the OTA mirror load's share of the offset, which the power-up null cancels at 27 C only and which drifts with temperature; a load of nine times the area met the row (worst 22.8 ppm/C) but raised the power-up peak at slow_cold to 67.4 uA, and is not adopted (`doc/failures.md`) |
| tcstep_transient | bench tcstep's operating points are checked against settled transients from bench startup at codes -63 and +63 (at tt within 1 uV), not in tcstep's own rig, where every transient stalled the simulator |

Also a limit of the trimmed part, recorded outside CI: the offset code is searched again at every power-up: of the 20 trimmed mismatch samples, 1 powered up at -40 C and 2 at 125 C ended one code away from their 27 C code, which moves V_REF 8.4 to 8.6 mV flat off the trimmed curve (make tc-trim-record, commit 5f68750; The TC trim, section The power-up record).

Noise was not simulated. V_REF is unbuffered.
