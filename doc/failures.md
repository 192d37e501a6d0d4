# Design failures

Each entry is a failure met while designing, with its cause and the fix. Runs named here are
block testbenches at the typical corner unless the entry says otherwise.

## Core and curvature term

- **DC sweep from -40 C fell into the zero-current state.** The core and curvature term in a
  block testbench with an ideal amplifier found the zero state when the sweep started cold.
  The sweep now runs from 27 C up and from 27 C down, so the node set applies at 27 C.
- **A plain power law for beta missed by 7%.** npn13G2's beta at 250 nA a unit has a log slope
  near 1.9, not the 0.94 of the ideal base current, because the nonideal terms and TNF dominate
  at this density. The fit is now a power law times an Arrhenius factor, within 0.3%.
- **The first curvature gains cancelled more than half the bow.** They came from a hand
  estimate (56 and 86). The betafit gains (41 and 61) cancel half, which keeps the term's DC
  value and its move with the hbt corners small.
- **Collector holder left the collector 80 mV under the base.** The holder was too narrow and
  the follower too short (w=20u, l=4u). It is now w=40u with a l=16u follower, at most 55 mV.
- **hbt wcs and bcs TC above the 20 ppm/C aim.** The core and curvature term alone give 28.8
  and 22.2 ppm/C there, because the hbt corners scale IS by 0.74 and 1.26, which moves V_BE by
  a PTAT amount. The zero-slope term was kept, since the kit's statistical model draws IS and
  IBEI independently. Still open for the corners.

## Bias and start-up

- **Beta multiplier stuck at zero current.** mn2 was written w=10u ng=8, but the kit's w is the
  total width, so it was no wider than mn1. It is now w=80u ng=8.
- **ok rose from vdd near 1 V.** Junction capacitance pulled the run node up with vdd and the
  latch stuck high before the bias ran. 100 fF on run and a hold path split into a small
  switch and a long always-on device fixed it.
- **V_REF kick oscillated between 0.3 and 0.98 V.** An inverter driving a PMOS kick fought the
  loop and drew several uA resting mid-rail. An NMOS follower on vrefon replaced it: smooth,
  and under 1 pA into V_REF once released.
- **The VBE/rz loop of the bias rang.** 19 peaks followed a 0.2 V supply step. 0.6 pF on qc
  sets its dominant pole, and it now settles with one peak.
- **lsup's first cut was inverted.** Its buffer read setb. It reads set now.
