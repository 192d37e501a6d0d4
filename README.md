# empref

empref is a 1.2 V bandgap reference hard IP on IHP SG13G2 for an automotive sensor-interface
chip. It runs from 3.0 to 3.6 V over -40 to 125 C on about 9.5 uA, and it nulls its own
amplifier offset at every power-up, to within about a quarter of a millivolt when the search
runs at the final supply (bench offset, tt, 27 C, 10 us ramp). On a slow ramp the search can run
before vdd reaches 3.0 V, and a part whose offset lies near a rounding edge of the search can
then end one code off: such a case, seen at fast_hot on the 1 ms ramp (`doc/calibration.md`),
fails the 0.35 mV of the project's row offset_residual while staying within the specification's
1 mV. Its curvature is compensated exponentially: the base current of an npn13G2 fed a PTAT
current goes into the core's output resistor, with a flat-fed twin that takes the term's slope
back out, so the hbt corners change only its size. A SystemVerilog controller runs a six-trial
offset search (five 1 mV bits and a 0.5 mV half bit) from a 1 MHz clock on a 1.2 V logic rail,
through level shifters. Beyond the specification, a seven-bit TC trim set once at test at 27 C
takes out the PTAT error of each part's HBT mismatch (`doc/tctrim.md`).

Everything here is transistor level in ngspice, from hand-written SPICE subcircuits in `cells/`,
with the controller compiled by Verilator into ngspice's d_cosim. The bipolar core and the OTA's
input pair are drawn (`layout/layout.py`, `make layout`), and every run of the whole circuit
simulates their extraction with the other blocks from their schematics. A Verilog-A model of
the IP (`model/empref.va`, compiled by OpenVAF) is fitted from the transistors by bench model,
the controller is checked around it by bench logic and in Icarus, and it goes through the kit's
stock OpenROAD flow (`flow/`).

The integrator's view is `doc/datasheet.md`.

## Block diagram

```
 vdd ──┬──────────┬───────────────────────┬────────────────┬──────────────┐
       │ bias     │ ota                   │ curv           │ startup      │
       │ pb pz    │  ota_pair + trimdac   │  Qc on 2 I_P   │  kicks bias  │
       │ np nz    │  (5 bit + half bit)   │  Qd on 2 I_Z   │  and V_REF,  │
       │ rails    │  stage 2, Cc+Rz->vref │  base currents │  ok          │
       │          │     out ──[s_out]──┐  │  x41 in, x61   │              │
       │          │  inp,inn <─[s_in]──┼──│  out of t      │              │
       │ ihold ───┼────[s_hold]────────┴── vref ── R0 ── t ─┬─ R2a ── a ── Q1 (4 units) ∥ R3a
       │ isink <──┼── out while cal      (10 pF)           └─ R2b ── b ── R1 ── Q8 (32) ∥ R3b
 vss ──┴── calsw holds s_in, s_out, s_hold, isink
 lsup x9: trim[4:0] trimh cal hold eq (vlogic -> vdd)   lsdn x2: out -> cmp, ok (vdd -> vlogic)
 empref_ctrl (SystemVerilog, vlogic, 1 MHz clk, rst_n): offset search at power-up, holds the code
```

| cell | what it is |
|---|---|
| core | Kuijk core: Q1 of 4 npn13G2 units, Q8 of 32, each its own instance; R0, R1, R2, R3 in rppd |
| curv | Qc and Qd at the same density; the sink and source mirrors of their base currents (gains 41 and 61 from `make betafit`); a power-up preset fed from a copy of pb |
| ota_pair | sg13_hv PMOS input pair, 20 um2 a device, with dummies |
| trimdac | binary unit sinks on the OTA load from a reference of I_Z less a share of I_P, so the step follows gm1: 1 mV steps from -16 to +15 mV, a 0.5 mV half bit, and a quarter step during cal |
| tctrim | the TC trim: 63 binary unit sinks copied from a local diode fed by a stack of four pb units (less a flat share of I_Z) that take current from Q8 (positive codes) or Q1 (negative codes), a PTAT shift of V_REF of about 0.82 mV a code; nothing at code 0 |
| ota | two-stage Miller OTA holding ota_pair and trimdac; Cc and Rz hang from vref |
| calsw | input, output and hold switches, ihold and its twin isink |
| bias | beta multiplier for I_P (PTAT) and a VBE/R share for I_Z (flat), four gate rails; a PMOS diode holds its HBT's collector under vdd on a slow ramp |
| startup | run latch, bias and V_REF kicks, and ok once the bias runs and vdd is high enough |
| lsup, lsdn | level shifters between the logic rail and vdd |
| vlsense | logic rail present; while it is missing, every lsup output is forced low |
| refloop, empref | the levels above: the reference loop, and the whole IP's analog part |

The controller's pins, sequence and checks are in `doc/controller.md`, the model in
`doc/model.md`, the design review's table is in
`doc/design_review.rst`, the curvature fit in `doc/betafit.md`, and each design failure met so
far in `doc/failures.md`.

## Set-up

Two commands do the whole job. Both build the controller from source first.

```
make sim    # one power-up at typical with calibration: V_REF, start-up time, supply current, code
make test   # pytest, then signoff run on each configuration in signoff/, then signoff/pending
```

`make sim` takes about four minutes of one core and ends with a summary such as this one (tt,
3.3 V, 27 C, 10 us ramp, extracted core and pair, with logic):

```
V_REF           1.1994 V
start-up time   146.4 us
supply current  9.49 uA
code found      32 of 63, mid code 32
```

`make test` is what CI runs (`.ci/run` installs numpy, scipy and pytest first, and checks that
ngspice, Verilator, OpenVAF, Icarus, Yosys, OpenROAD with the flow at `$FLOW_HOME`, KLayout and
signoff are there). It builds the controller and the model, draws the core and the OTA pair
with KLayout (`make layout`), extracts the core, runs pytest, then runs
`signoff run` on every configuration in `signoff/`: empref (the whole IP), core and ota_pair
(each drawn block alone: DRC, LVS, extraction and one row). It needs **signoff**, the project's
sign-off tool, installed on the machine; signoff runs every bench at every corner and judges each
row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.

The whole-circuit benches simulate the core as Magic extracts it, with its coupling capacitors
under 1 fF moved to ground on both nets (`tools/lumpcaps.py`). Its 1,300 coupling capacitors of a
few aF made a power-up run about ten times as long and change no figure.

Longer records are make targets outside CI:

| target | what it runs | recorded in |
|---|---|---|
| `make betafit` | npn13G2 beta at hbt typ, wcs and bcs, and the curvature fit | `doc/betafit.md` |
| `make vref-budget` | V_REF of the core and curvature term at the hbt corners | `doc/design_review.rst` |
| `make startup-long` | bench startup at tt over 3 ms | `doc/calibration.md` |
| `make offset-slow-ramp` | calibration on the 1 ms ramp at fast_hot | `doc/calibration.md` |
| `make vref-sigma` | V_REF sigma split into the residual's and the core's share, and at twice Q1 | `doc/failures.md` |
| `make crossings` | each block's shortest bench at the specification's crossings | `doc/crossings.md` |
| `make calibrated-tc` | TC of calibrated mismatch samples | `doc/calibrated_tc.md` |
| `make tc-trim-record` | bench offset's 20 samples trimmed at 27 C, then powered up again at -40 and 125 C with their 27 C TC code | `doc/tctrim.md` |
| `make model-records` | bench model at tt, then the fitted model's calibration over -18 to 18 mV of mismatch and V_REF against supply and temperature | `doc/model.md` |
| `make layout-png` | the picture of the drawn core | `layout/core_layout.png` |
| `make flow` | bench flow's script by hand, into build/flowrun | `doc/controller.md` |
| `make datasheet-plots` | the datasheet's plots from the last `signoff run signoff/empref.toml` (needs matplotlib from PyPI); `DATASHEET_RUNS` and `DATASHEET_ONLY` take other runs and some plots alone (the trimmed curves from `make tc-trim-record`'s runs) | `doc/plots/` |

## Results

From `signoff run signoff/empref.toml` in CI (`.ci/run` on a clean clone of commit c60367e, with
an empty HOME, on 8 cores). It ended SIGNOFF OPEN: the one failure, trimmed_tc at 27.8 ppm/C, is
on the pending list, the five planted faults are caught, and pytest passed all 130 tests. The
pinned run of the commit before it, 2c0f166, also ended SIGNOFF OPEN, with idd_peak still at
53.8 uA and listed then. core and ota_pair ended SIGNOFF PASS. `doc/datasheet.md` gives every
row at each corner. Corners: tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, wcs passives and
HBTs), fast_hot (ff, 3.6 V, 125 C, bcs). In the netlist column, "extracted" means the core and
the OTA pair as extracted from their layout with every other block from its schematic; "with
logic" adds the controller in d_cosim. signoff prints "met on the schematic" for these rows,
since most blocks are not drawn. The three tables below give the worst figure of each row in
that run of c60367e, rounded from `doc/datasheet.md`'s table of it.

CI's time is judged pinned to two cores, since a later machine may have only two and CI is
stopped at 120 minutes. `taskset -c 0,1 bash .ci/run` on a clean clone of commit 2c0f166 with an
empty HOME took **100.8 minutes and 191.4 core-minutes** of CPU (user plus sys, from GNU time:
6,045.6 s wall, 11,421.2 s user, 59.8 s sys), against the project's 100 minutes and 150
core-minutes: both are missed, and ci_time stands in `signoff/pending`. From the run folders'
times, the runs of bench offset take 64 of those minutes (20 samples), bench startup 49 (15
power-ups), bench tcstep 28 (127 operating points from scratch at each corner), the planted TC
trim fault's tcstep run 9 and bench vlloss 9; the rest of signoff about 19, and the builds,
pytest and the drawn blocks' checks about 12. Before the TC trim the pinned run of fd64d94 took
42.3 minutes and 79.7 core-minutes. On 8 cores the runs' contention swells the user time: the
8-core runs of 37829de and c60367e took 42.1 and 37.2 minutes and 190.9 and 192.0 core-minutes;
c60367e differs from 2c0f166 only in the TC trim's reference stack and one line of bench tcstep,
so its pinned time is taken to be 2c0f166's, not measured. The attempts that brought it down are
in `doc/failures.md` ("CI time"), and the before and after of each power-up bench in
`doc/calibration.md`. The last `.ci/run`, on a clean clone of 72532e5 (documents only after
c60367e) with an empty HOME on 8 cores, passed in 82.3 minutes and 406.6 core-minutes (4,935 s
wall, 24,279.1 s user, 115.3 s sys), with every figure of its signoff run equal to c60367e's
(`tools/datasheet_table.py`); an earlier clean clone, of de9ea97, took 84.8 minutes and 437.8
core-minutes on the same 8 cores. Summed by bench, the runs of de9ea97 took 2.1 to 2.5 times as
long as those of the pinned run of 2c0f166; the cause was not looked into, and neither was timed
pinned.

| row | limit | value (worst) | status | run | netlist |
|---|---|---|---|---|---|
| tc_typ | <= 25 ppm/C | 5.27 ppm/C | met | tc, tt | extracted |
| tc_corners | <= 40 ppm/C | 16.07 ppm/C | met | tc, slow_cold | extracted |
| tc_typ_stretch | <= 10 ppm/C | 5.27 ppm/C | met (stretch) | tc, tt | extracted |
| offset_cal | <= 1 mV | 0.241 mV | met | offset, tt, 20 samples | extracted, with logic |
| offset_precal | reported | 1.48 mV sigma | reported | offset, tt, 20 samples | extracted, with logic |
| vref_sigma | <= 4 mV | 16.24 mV | missed (stretch, out of reach), listed | offset, tt, 20 samples | extracted, with logic |
| iq | <= 20 uA | 9.49 uA | met | startup, tt | extracted, with logic |
| iq_corners | <= 20 uA | 12.87 uA | met | startup, fast_hot | extracted, with logic |
| startup | <= 200 us | 147.5 us | met | startup, slow_cold | extracted, with logic |
| startup_slow_ramp | <= 200 us | 43.5 us | met | startup, slow_cold, ramp_us=1000 | extracted, with logic |
| vref_typ | 1.188 to 1.212 V | 1.199 V | met | startup, tt | extracted, with logic |
| vref_corners | 1.176 to 1.224 V | 1.194 to 1.202 V | met | startup, every corner | extracted, with logic |
| hbt_vce | <= 1.2 V | 0.562 V | met | startup, slow_cold process at 3.6 V, 125 C | extracted, with logic |
| psrr | >= 45 dB | 73.6 dB | met | psrr, tt | extracted |
| pm | >= 55 deg | 86.4 deg | met | loop, fast_hot | extracted |
| model_vref | <= 1 mV | 0.213 mV | met | model, tt | model against extracted |
| logic_bench | 0 cases | 0 of 197 | met | logic, tt (fit at tt, no analog corner in the cases) | RTL in d_cosim around the model |
| logic_reset | 0 outputs | 0 | met | logic, Icarus | RTL |
| flow_violations | 0 | 0 | met | flow, stock OpenROAD flow | routed netlist |
| slack_slow | >= 0 ns | 0.385 ns | met | flow, slow Liberty (1.08 V, 125 C), 5% derate | routed netlist |
| slack_fast | >= 0 ns | 0.135 ns | met | flow, fast Liberty (1.32 V, -40 C), 5% derate | routed netlist |

The project's own rows, from the design reviews:

| row | limit | value (worst) | status | run | netlist |
|---|---|---|---|---|---|
| cal_nominal | <= 0.5 mV | 0.050 mV | met | calnom, tt | extracted, with logic |
| offset_residual | <= 0.35 mV | 0.241 mV | met | offset, tt, 20 samples | extracted, with logic |
| cal_close | >= 1.1 V | 1.127 V | met | offset, tt, 20 samples | extracted, with logic |
| cmp_decide | 1 | 1 | met | cmpdecide, every corner | extracted pair |
| trim_step | 0.9 to 1.1 mV | 0.992 to 1.016 mV | met | trimstep, every corner at -40, 27 and 125 C | extracted pair |
| trim_bits | <= 0.25 LSB | 0.080 LSB | met | trimstep, slow_cold | extracted pair |
| trim_step_flat | <= 1 % | 0.564 % | met | trimstep, fast_hot | extracted pair |
| trimstep_rails | <= 1 mV | 0 mV | met | trimstep, every corner | extracted pair |
| cmpdecide_rails | <= 1 mV | 0.556 mV | met | cmpdecide, slow_cold | extracted pair |
| trimstep_bias_runs | >= 0.5 V | 0.726 V | met | trimstep, fast_hot | extracted pair |
| cmpdecide_bias_runs | >= 0.5 V | 0.725 V | met | cmpdecide, fast_hot | extracted pair |
| ok_cycle | 0 cases | 0 | met | ctrl, no analog corner | RTL in d_cosim |
| vref_settled | <= 0.6 mV | 1 uV | met | startup, every corner | extracted, with logic |
| vref_settled_samples | <= 0.6 mV | 1 uV | met | offset, tt, 20 samples | extracted, with logic |
| hbt_vce_corners | <= 1.2 V | 0.852 V | met | startup, slow_cold | extracted, with logic |
| hbt_vce_slow_ramp | <= 1.2 V | 0.810 V | met | startup, slow_cold, ramp_us=1000 | extracted, with logic |
| idd_peak | <= 50 uA | 49.2 uA | met | startup, slow_cold | extracted, with logic |
| idd_peak_slow_ramp | <= 50 uA | 21.9 uA | met | startup, fast_hot, ramp_us=1000 | extracted, with logic |
| bias_pm | >= 55 deg | 63.2 deg | met | biasloop, fast_hot | extracted |
| vlogic_loss | <= 6 mV | 0.259 mV | met | vlloss, fast_hot | extracted, with logic |
| vlogic_loss_lines | 0 lines | 0 | met | vlloss, every corner | extracted, with logic |
| lu_b | 0 violations | 0 | met | rules, drawn core and pair | GDS |
| wide_metal_spacing | 0 violations | 0 | met | rules, drawn core and pair | GDS |
| model_offset | <= 0.25 mV | 0.051 mV | met | model, tt, codes 16 and 49 | model against extracted pair |

The TC trim's rows (`doc/tctrim.md`), beyond the specification, whose rows keep TC code 0:

| row | limit | value (worst) | status | run | netlist |
|---|---|---|---|---|---|
| tc_trim_monotonic | >= 0.3 mV | 0.672 mV | met | tcstep, slow_cold | extracted |
| tc_trim_step_max | <= 1.5 mV | 1.06 mV | met | tcstep, fast_hot | extracted |
| tc_trim_range | >= 50 mV | 50.9 mV | met | tcstep, slow_cold | extracted |
| tc_trim_shape | <= 5 % | 1.48 % | met | tcstep, fast_hot | extracted |
| tc_trim_sweep_start | <= 0.1 mV | 0.0044 mV | met | tcstep, fast_hot | extracted |
| tc_trim_monotonic_tt | >= 0.3 mV | 0.682 mV | met | tcstep, tt | extracted |
| startup_tc_trim | <= 200 us | 147.5 us | met | startup, slow_cold, codes -63 and +63 | extracted, with logic |
| iq_tc_trim | <= 20 uA | 12.99 uA | met | startup, fast_hot, codes -63 and +63 | extracted, with logic |
| vref_settled_tc_trim | <= 0.6 mV | under 1 uV | met | startup, every corner, codes -63 and +63 | extracted, with logic |
| trimmed_tc_corners | <= 10 ppm/C | 7.51 ppm/C | met | tc, fast_hot | extracted |
| trimmed_tc_search | -0.75 to 0.75 mV | 0.246 mV | met | tc, slow_cold | extracted |
| trimmed_tc | <= 25 ppm/C | 27.8 ppm/C (one sample; mean 8.4) | missed, listed | offset, tt, 20 samples | extracted, with logic |
| trimmed_tc_stretch | <= 10 ppm/C | 27.8 ppm/C (16 of 20 within) | missed (stretch, gates nothing) | offset, tt, 20 samples | extracted, with logic |
| model_tctrim | <= 1 mV | 0.288 mV | met | model, tt, codes -48, -16, 16 and 48 | model against extracted |

trimmed_tc_stretch is a stretch row: signoff prints it and gates nothing on it.

Five planted faults are run in CI's signoff run: the TC trim's largest group drawn one unit
short (`tests/faults/tctrim_msb_short.patch`, by tc_trim_monotonic_tt: a least step of 0 mV at
code 32 in CI's run of c60367e), and these four: a trim DAC LSB drawn as two units
(`tests/faults/trim_lsb_double.patch`, by trim_bits: 0.91 to 0.93 LSB), the trim DAC's unit
reference diode drawn with 10 fingers instead of 12 (`tests/faults/trim_unit_diode_10.patch`, by
trim_step: every step grows by about 1.2, to 1.19 to 1.22 mV), the controller's trial bit cleared
on the wrong comparator sense (`tests/faults/ctrl_cmp_sense.patch`, by logic_bench: 197 of 197
cases fail), and, in the core's configuration, one Q8 unit without its emitter tab (below). The
drawn blocks pass alone:

| configuration | DRC | LVS | row | area |
|---|---|---|---|---|
| signoff/core.toml | clean | 273 devices match | vref_core 1.194 to 1.206 V (1.176 to 1.224) | 80.5 x 198.6 um, 15,983 um2 |
| signoff/ota_pair.toml | clean | 4 devices match | pair_gm_flat 5.4% (10%) | 21.3 x 11.2 um, 238 um2 |

The core's planted layout fault (`tests/faults/q8_emitter_open.patch`) is caught by LVS. The
controller, placed and routed by the stock flow, has 222 cells before fill on a 113.3 x 113.3 um
die (3,322 um2 of cells).

In the 20 mismatch samples of CI's run of c60367e the offset at the OTA's inputs goes from a
spread of 1.48 mV sigma before calibration to at most 0.241 mV after it (bench offset, tt, 10 us
ramp); in CI's run of 14da850 the search ended on codes 25 to 37 of 0 to 63 (mid code 32).
Calibrated but untrimmed, mismatch samples read 16.7 to 67.3 ppm/C (`doc/calibrated_tc.md`), a
nearly PTAT error of the core's HBT mismatch that the offset null does not touch. The TC trim
takes it out at test, and the trimmed part's row, trimmed_tc, is the one listed in
`signoff/pending`. The crossings record (`doc/crossings.md`) was made before the sixth trial and
the repairs of the power-up, and has not been rerun since.

## Notes

- The clock reaches the controller straight from its bench source through 1 kOhm. The
  controller's outputs and the cmp, ok and rst_n inputs pass through the kit's sg13g2_buf_1 at
  transistor level; a buffer on the clock as well tripled the run time. The clock stops 200
  cycles after the supply ramp, at least 30 us after ready, and the decks that read ready fail
  if it has not risen by then.
- The power-up decks run at a looser tolerance than the static ones (reltol=1e-4): benches
  startup and offset at 3e-4 with the KLU solver, bench calnom at 5e-4, bench vlloss at 1e-4. The kit's
  npn13G2 model stops ngspice with "timestep too small" in a few per cent of runs at any of
  these settings, at random points of a ramp or a code edge; a stop is reproducible, and each
  deck runs at a setting at which every one of its runs went through (`doc/failures.md`). Bench
  trimstep holds its steps to 100 ns for the same reason.
- numpy, scipy and pytest come from PyPI in `.ci/run`. matplotlib, also from PyPI, is used only
  by `make datasheet-plots`, outside CI.
