# The TC trim

A one-temperature PTAT trim, set once at test at 27 C, beyond the specification: every row of
the specification keeps TC code 0. It gives each part the degree of freedom that the
exponential-curvature paper gets by trimming its PTAT resistor on every part ("An Exponential
Curvature-Compensated BiCMOS Bandgap Reference", Section IV: 6.65 ppm/C mean over ten parts from
-55 to 125 C). The core's HBT mismatch leaves a PTAT error that the offset null cannot
touch (the record of the untrimmed part is doc/calibrated_tc.md).

## Pins and sequence

tc6 to tc0 are seven more controller inputs on vlogic: tc6 the sign, tc5 to tc0 the magnitude,
all low code 0. The chip drives them from its own non-volatile memory. The controller forwards
them to the analog part (pins tc6 to tc0 of cell empref, each through a level shifter) only from
the end of its settle state, and holds them low in its reset state, so that they clear whenever
ok or rst_n falls (doc/controller.md). A large negative code applied while the loop comes up can
hold the core in a second state, node a below b and V_REF near 0.74 V (design review R2). While
vlogic is absent the level shifters force the lines low with the others, and the part runs
untrimmed.

## Cell tctrim

cells/tctrim.spice takes a fraction d of the core's branch current away from Q8 (positive codes,
at node e8, a port of the core and a label of its layout) or from Q1 (negative codes, at node a).
dVBE then moves by VT ln(1/(1-d)), PTAT while d is constant. V_REF moves about 9 times the change
of dVBE (design review R1).

- 63 binary-weighted units each way (groups of 32, 16, 8, 4, 2 and 1 fingers of w=1u l=20u),
  one bank steered to e8 or a by the sign. A bit that is off hands its units' drain to vdd, so
  that no node floats.
- The units copy a 16-finger diode of their own length (a local reference, design review R3).
  Its feed is one stack of four pb units (I_P / 4) for negative codes, with its fourth unit
  shorted by a PMOS on the sign line for positive codes (I_P / 3), less about I_Z / 24 taken from
  the diode by six narrow nz devices in series (a stack of 24 nz units left nodes between off
  devices, and operating points from scratch failed at slow_cold and fast_hot). About 4.6 nA a
  unit for positive codes and 3.3 nA for negative at 27 C. The first cell fed the diode from two
  stacks of seven and two of nine pb units, whose 32 gates on pb lengthened the start-up cell's
  kick and lifted idd_peak at slow_cold from 48.3 to 53.8 uA (doc/failures.md).
- The flat share of I_Z steepens the units' temperature law: with a pure share of I_P the
  full-scale shift was 3 to 5% above T / 300.15 K at -40 C and 2 to 4% below at 125 C.
- At code 0 every magnitude switch is open, the reference carries nothing and the units sink
  nothing. At a non-zero code the reference draws about 70 nA, and the units of the bits that
  are off draw their current from vdd through their switches, about 0.3 uA at small codes; at
  full-scale code all units sink from the core and the extra supply current is the reference's.

The plan's two banks, one a sign, became one bank with a reference for each sign: the same
ratio of unit currents with half the unit devices.

## The test program's search and the trim target

The target is V_REF at 27 C at the TC code at which the typical part's box TC is least. Codes -1
to +4 swept at tt on the static rig (extracted core, the cell with a 4.8 nA positive unit before
the flat share) gave 6.52, 5.27, 4.01, 4.41, 5.41 and 6.71 ppm/C, least at code +1, whose V_REF at
27 C, 1.20029 V, is the target (`tc_target` in benches/tc.sp and benches/offset.sp). Bench tc on
the final cell finds code +1 again at tt, 0.016 mV below the target, at 3.85 ppm/C.

The search, as benches tc and offset run it by operating points at 27 C: from V_REF at code 0,
the first code is the error over the nominal step of its sign (0.87 mV a code up, 0.89 mV
down, bench tcstep at tt), clamped to -63 to +63; then the code moves one at a time towards the target until V_REF
passes it, and the nearer of the last two codes is kept.

## Figures

Bench tcstep (static rig, operating points at 27 C at each corner's process and supply,
extracted core; CI run of commit c60367e): least step 0.68, 0.67
and 0.70 mV at tt, slow_cold and fast_hot, largest 1.02, 1.00 and 1.06 mV, reach at least 50.9 mV
each way, the full-scale shift within 1.04% (tt), 0.68% (slow_cold) and 1.48% (fast_hot) of its
27 C value times T / 300.15 K. Each sweep's 27 C point agrees with the operating point within
2 uV. The rows run at 27 C (`at = {temp = 27}`), since the codes' operating points are at 27 C
whatever the corner's temperature; the sweeps set their own.

Settled transients: bench startup's power-ups at codes -63 and +63 at tt (3.3 V, 27 C) end at
1.147363 and 1.252617 V, against tcstep's operating points of 1.1473632 and 1.2526175 V, both from
CI's run of commit c60367e (extracted core; the power-ups' V_REF is level to 1 uV over their last
100 us); the start-up time at both codes is 146.2 to 147.5 us at every corner and the supply
current after calibration 7.39 to 12.99 uA (bench startup, every corner, codes -63 and +63).

Bench tc (no mismatch, extracted core): box TC untrimmed and trimmed, 5.27 and 3.88 ppm/C at tt
(code +1), 16.07 and 5.58 ppm/C at slow_cold (code -5), 14.22 and 7.19 ppm/C at fast_hot (code
+4), against the 10 ppm/C of trimmed_tc_corners.

Bench offset (20 mismatch samples, tt, extracted core and pair, with logic): a run on the cell
before its last two changes gave trimmed TCs of 3.5 to 28.7 ppm/C, above 10 ppm/C in samples 16
(28.7), 5 (16.0) and 11 (14.5), at TC codes -43 to +26 and offset codes 27 to 38; sample 16, offset
code 33 with a residual of -0.11 mV, falls steadily by 5.7 mV over the range, a tilt that the trim at
27 C leaves. Run again with one cell's mismatch held at a time (the random draws kept in order),
most of that tilt is the OTA mirror load's share of the offset: the power-up null cancels it at
27 C, and it drifts with temperature where the offset DAC follows gm1; three attempts on the load
are in doc/failures.md. CI's run gives the figures of the cell as it is (README).

## The power-up record

The test program finds the TC code at 27 C, and the chip drives it at every power-up, where the
controller searches the offset code again at whatever temperature the part is. The record powers
each of bench offset's 20 mismatch samples up again at -40 and at 125 C with its 27 C TC code.

Bench tcpowerup (`benches/tcpowerup.sp`, configuration `tools/tcpowerup.toml`, `make
tc-trim-record`, outside CI) runs one sample a run:

1. Bench offset's deck, included unchanged, so that this part is bench offset's run of the same
   sample (signoff's seeds 1 to 20): the power-up at 27 C at TC code 0, its offset code, the test
   program's TC search by operating points at 27 C, and the trimmed curve from -40 to 125 C with
   both codes held (tc_trimmed.txt).
2. The circuit is reset, which keeps the sample's mismatch, with tccode set to the code found at 27 C
   (`alterparam`), the temperature set to -40 C, and the power-up of the rig run again: 10 us ramp,
   1 MHz clock, the controller in d_cosim forwarding the TC code at the end of its settle state.
3. The same at 125 C.

reset reads the deck again, its `.temp 27` included, so the temperature is set with `option temp`
after each reset; set before it, it is lost (Design failures, TC trim). The log's "Doing analysis
at TEMP" line of each power-up reads -40 and 125 C, and `tools/tcpowerup.py` treats a power-up
that ran at another temperature as missing. For each power-up the deck prints the offset code
found, the TC code decoded from the pins at the end (the 27 C code in all 39 that finished), the
largest distance of any of the thirteen control lines from its rail at the end (7 uV at most),
V_REF 1 us before the end and its drift over the last 100 us. `tools/tcpowerup.py` compares V_REF
with the sample's own trimmed curve at the same temperature.

Run: `make tc-trim-record` on commit 5f68750 (bench tcpowerup, corner tt, 20 samples, netlist:
extracted core and OTA pair, every other block from its schematic, with logic), `-j 3`, 55
minutes. Its 27 C part equals CI's run of bench offset on the same cells: trimmed TCs 3.67 to
28.36 ppm/C, sample 16 the worst.

| sample | offset code 27 / -40 / 125 C | TC code | trimmed TC (ppm/C) | V_REF error at -40 C (mV) | at 125 C (mV) |
|---|---|---|---|---|---|
| 1 | 38 / 38 / 38 | +26 | 7.42 | +0.003 | -0.001 |
| 2 | 31 / 31 / 31 | +22 | 3.68 | -0.000 | -0.000 |
| 3 | 36 / 36 / 36 | +14 | 4.84 | -0.001 | +0.000 |
| 4 | 30 / 30 / 30 | -50 | 7.45 | -0.000 | -0.000 |
| 5 | 30 / **31** / 30 | -9 | 18.49 | **+8.635** | -0.004 |
| 6 | 34 / 34 / 34 | -5 | 11.32 | -0.000 | +0.001 |
| 7 | 32 / 32 / 32 | -32 | 6.21 | -0.000 | +0.000 |
| 8 | 36 / 36 / 36 | +14 | 6.10 | +0.000 | -0.000 |
| 9 | 32 / 32 / stopped | -18 | 7.17 | -0.001 | stopped (see below) |
| 10 | 32 / 32 / 32 | +8 | 6.18 | +0.002 | -0.002 |
| 11 | 30 / 30 / 30 | 0 | 14.38 | -0.000 | +0.000 |
| 12 | 28 / 28 / **27** | +23 | 4.75 | -0.000 | **-8.530** |
| 13 | 32 / 32 / 32 | -24 | 11.65 | +0.000 | +0.000 |
| 14 | 29 / 29 / 29 | +4 | 3.67 | +0.000 | -0.000 |
| 15 | 37 / 37 / **36** | -5 | 7.54 | -0.001 | **-8.443** |
| 16 | 33 / 33 / 33 | -11 | 28.36 | -0.001 | -0.000 |
| 17 | 30 / 30 / 30 | +14 | 6.42 | +0.000 | -0.000 |
| 18 | 27 / 27 / 27 | +7 | 3.72 | -0.005 | -0.004 |
| 19 | 33 / 33 / 33 | -16 | 4.56 | -0.000 | -0.000 |
| 20 | 31 / 31 / 31 | +13 | 9.43 | +0.000 | +0.000 |

The offset code is in half steps (mid code 32). The V_REF error is V_REF at the end of the
power-up less the sample's trimmed curve at the same temperature. V_REF's drift over the last
100 us is at most 1 uV in every power-up that finished.

- **Another offset code:** 1 of 20 samples at -40 C (sample 5) and 2 of 19 at 125 C (samples 12
  and 15). Each moved by one code, half a trim step (about 0.5 mV at the OTA's inputs), and V_REF
  by 8.44 to 8.64 mV flat, that half step times the loop's gain. They are the three samples whose
  residual at 27 C lies nearest the search's rounding edge of 0.25 mV: +0.240, -0.241 and
  -0.215 mV (the next is -0.155 mV, sample 10, which kept its code). The code moved up at -40 C for the positive residual and down at 125 C
  for the negative ones. A part powered up away from 27 C then sits on its trimmed curve shifted
  by that amount for as long as it stays powered.
- **Worst V_REF error:** +8.635 mV (sample 5 at -40 C). Where the codes agree V_REF lies within
  5 uV of the trimmed curve at -40 C (19 samples) and 4 uV at 125 C (17 samples), which also shows
  that the power-ups ran at their temperature and that the held codes of the curve are the ones
  the controller drives.
- **Sample 9 at 125 C (failure):** the power-up stopped with "timestep too small" at 85.6 us in the
  bias cell's q1 (the kit's npn13G2 model), the third transient of that ngspice run. The same
  power-up alone in a fresh ngspice (the record's own deck of sample 9, cut after the power-up,
  at 125 C and TC code -18) went through at the bench's 2e-4 with KLU, and at 3e-4 and 1e-4:
  offset code 32 as at 27 C, V_REF 1.200133 V, +0.004 mV from the curve. With it, 2 of 20
  samples at 125 C end on another code.
- **Fresh runs agree with the record.** The same cut deck of samples 5 at -40 C, 12 and 15 at
  125 C gave their codes (31, 27 and 36) and V_REF (1.206798, 1.190867 and 1.192006 V) exactly
  as the record's second and third transients, so running three power-ups in one ngspice does
  not change them (Design failures, TC trim: d_cosim's warning on the later power-ups).

## Simulation

- Each code is its own operating point from scratch with gmin stepping (Sparse): a change of code
  flips level shifters, across which neither a dc sweep nor Newton from the last solution
  converged. Gmin stepping starts from nodesets at the working point's main nodes (tt, code 0),
  without which one code failed at slow_cold (doc/failures.md).
- At large negative codes the second state exists in dc; the operating points start from V_REF
  near 1.2 V (`.nodeset`), and bench startup's power-ups at codes -63 and +63, which reach the
  working state, give the settled transients that the operating points are compared with.
- A transient in the static rig with the lines stepped stalled the time step at every setting
  tried (doc/failures.md), so bench tcstep has no transient of its own.
