# Beta fit and curvature sizing

The curvature block (cells/curv.spice) sinks the base current of Qc, fed 2 I_P, copied M times from node t, and sources the base current of Qd, fed 2 I_Z, copied r M / 2 times into t. The net sink is I_x = M (k I_P - r I_Z) / beta with k = 2, and R0 I_x adds to V_REF. Qc and Qd run at the same density at 27 C (250 nA a unit, 2 units each), so one beta(T) curve describes both, except that Qc's density rises as T. The technique is the one in "An Exponential Curvature-Compensated BiCMOS Bandgap Reference" (Sections II and III), with the flat-fed twin Qd added so that the term's slope at 27 C is zero at every hbt corner and beta's spread changes only its size.

`tools/betafit.py` fits beta(T) from kit runs and prints the two mirror ratios. r is set for zero slope of I_x at 27 C, and k M for the wanted share of the core's own curvature.

## The fit

The kit runs come from `tools/betafit.sp`. It biases one npn13G2 unit at a flat 250 nA and another at 250 nA x T/300.15 K, each with collector tied to base through its own 0 V source, and writes beta = I_C / I_B from -40 to 125 C in 1 C steps for both (columns beta_flat and beta_ptat).

We fit each column to

    beta(T) = b0 (T/T0)^a exp(e (T0/T - 1)),    T0 = 300.15 K

by least squares on ln beta. VBIC gives IS and IBEI each a power of T times an Arrhenius factor, and TNF = 1.5e-4 bends their ratio further, so the product form follows the kit to within 0.3% over the whole range. A plain power law misses by 7% and a plain exponential by 12%, and both get the log slope at 27 C wrong, which is the number that sets r. The local slope n27 = e - a is about 1.9, not the 0.94 that the ideal base current alone would give, because the nonideal terms and TNF dominate at this density.

With g = 1/beta, zero slope at 27 C needs

    r = k (I_P / I_Z) (g_c + g_c') / g_d'

where the primes are x-derivatives at x = T/T0 = 1, g_c comes from the PTAT column and g_d from the flat one. M then follows from the curvature target, M = share x |d2V/dT2| x T0^2 / (R0 f''), where f is the bracket k I_P x g_c - r I_Z g_d. The tool checks every input table and stops with a message and exit code 2 on a missing file, a line that does not parse, or a sweep that does not reach -40 and 125 C.

## Result

The output below was printed by the `betafit` commands (the deck at hbt_typ, hbt_wcs and hbt_bcs, then the fit with its default inputs). The default d2V/dT2 = -4.46e-7 V/K2 is the quadratic coefficient (times 2) of V_REF(T) for the core alone, tuned without curv for the least box TC at typical. R0 = 149.6 kOhm is the core's value at 27 C.

```
fit: beta = b0 (T/T0)^a exp(e (T0/T - 1)), T0 = 300.15 K
corner feed       b0       a       e    n27  max err
typ    flat    625.4  0.8625  2.7377  1.875    0.30%
typ    ptat    625.4  0.8128  2.6249  1.812    0.29%
wcs    flat    358.5  0.8486  2.7362  1.888    0.30%
wcs    ptat    358.5  0.7954  2.6284  1.833    0.27%
bcs    flat   1127.2  0.8560  2.7240  1.868    0.31%
bcs    ptat   1127.2  0.8126  2.6019  1.789    0.30%

inputs: R0 149.6 kOhm, k 2, j 2, I_P 250 nA, I_Z 250 nA, d2V/dT2 -4.460e-07 V/K2, share 0.5
corner      k M       r       M   r M/j
typ       81.63  2.9991   40.82   61.21
wcs       46.33  3.0016   23.16   34.77
bcs      150.04  2.9864   75.02  112.02

with the typ ratios (sink gain M = 40.82, source gain r M/j = 61.21):
corner  R0 Ix 27C     move  slope 27C R0 Ix -40C R0 Ix 125C
typ      -2.439mV  0.000mV   0.000uV/K   -1.955mV   -1.435mV
wcs      -4.255mV -1.816mV   0.066uV/K   -3.409mV   -2.474mV
bcs      -1.353mV  1.086mV  -0.107uV/K   -1.082mV   -0.817mV
```

r comes out within 0.5% of 3.0 at all three corners, so one pair of mirrors keeps the slope at 27 C near zero while beta moves by a factor of 0.57 to 1.8. Only the size of the term follows beta.

## Sizes in cells/curv.spice

| device | size | reason |
|---|---|---|
| xmpc, xmpd | w=4u l=4u | two rail units each, 0.5 uA into Qc and Qd |
| xqc_0..1, xqd_0..1 | 2 npn13G2 units each | 250 nA a unit, the density of the betafit runs |
| xmhc, xmhd | w=40u l=1u | collector holders, weak inversion at 0.5 uA, so the collector sits at most 55 mV under the base (0.41 to 0.71 V over temperature and hbt corners) |
| xmfc, xmfd | w=1u l=16u | base followers carrying only the base current (0.35 to 2.9 nA) |
| xmsc, xmtc, xmnc, xmsd | w=1u l=8u | sense and turn-round devices in weak inversion |
| xmxc | w=41u l=8u ng=41 | sink gain M = 41 (fit gives 40.82) |
| xmxd | w=61u l=8u ng=61 | source gain r M / 2 = 61 (fit gives 61.21) |

The share is one half. Cancelling all of the core's curvature would double the term's DC value and its move with the hbt corners, and the V_REF corner window has little room for that. At one half the box TC at typical falls from 8.8 to 4.1 ppm/C with the same core (7.5 ppm/C for the core retuned without curv).

The term was checked in the circuit as well, with curv alone, t held at 0.727 V and the rails made by ideal currents into their reference devices, swept from -40 to 125 C at 3.0, 3.3 and 3.6 V. It agrees with the fit to within 5%.

| hbt corner | R0 I_x at 27 C | move from typ | slope at 27 C | curv supply current, 27 C / worst |
|---|---|---|---|---|
| typ | -2.34 mV | | +0.11 uV/K | 1.03 / 1.23 uA |
| wcs | -4.07 mV | -1.74 mV | +0.30 uV/K | 1.07 / 1.29 uA |
| bcs | -1.30 mV | +1.04 mV | -0.05 uV/K | 1.01 / 1.20 uA |

The supply moves R0 I_x by less than 10 uV from 3.0 to 3.6 V.

## Corners

With core and curv together in a block testbench (an ideal amplifier holding a = b, rails from ideal currents, dc temp sweep from -40 to 125 C in 1 C steps, other corners typical), the box TC is 4.1 ppm/C at hbt_typ, 28.8 ppm/C at hbt_wcs and 22.2 ppm/C at hbt_bcs. The hbt corners scale IS by 0.74 and 1.26, which shifts V_BE by a PTAT 7.9 mV and -6.1 mV at 27 C and tilts V_REF. The same core without curv gives 24.1 and 24.0 ppm/C there, and a convex term adds to the box where the tilt dominates.

A larger source gain gives the term a negative slope that grows as 1/beta, and in the corner decks that takes the tilt back (source gain 110 with the core retuned: 3.3, 6.6 and 10.6 ppm/C). We kept the zero slope because the kit's statistical model draws IS and IBEI independently (8.7% and 11% sigma), so the corner decks' pairing of low beta with low IS cannot be relied on.
