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
  IBEI independently. The whole circuit is still above the aim at slow_cold (21.36 ppm/C, bench
  tc, schematic); row tc_corners, at most 40 ppm/C, is met.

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
- **V_REF was still moving long after ready.** In the whole circuit at tt, V_REF stood at
  1.2034 V when ready rose at 148.5 us, climbed to 1.2081 V near 400 us and settled at 1.2011 V
  only after about 600 us. The bench had stopped at 240 us. The slow nodes were the gates of the
  curvature term's mirrors: a base current of about 1 nA slewed the 41-unit and 61-unit gates up
  from the off side. Each gain is now split into stages of at most eight units a unit of current,
  and a weak preset pulls both sense gates down while the start-up kicks the bias, so every gate
  starts on its conducting side. V_REF now moves by 0 mV over the last 100 us of a 400 us run
  (bench startup, tt, schematic), and the benches print that drift under its own row.
- **The preset lifted Qc's collector to 1.48 V.** With the followers' drains held low, Qc had no
  base drive while vdd ramped, and its holder pulled cc up to 1.48 V at 6.9 us (bench startup, tt,
  largest VCE through the run). The preset now also holds both collectors low, and the largest
  VCE of the run is the core's 0.70 V.
- **The offset search started while the loop was still coming up.** ok rose at 10 us, but the
  V_REF kick (a 0.5u/20u follower) fought the OTA's output stage, and V_REF crept from 0.37 to
  0.66 V over 30 us. At tt hold rose at 52 us with V_REF at 1.13 V. The kick is now 2u/4u and
  ok also waits for the kick to end, so V_REF is within 0.1 mV of its mid-code value when hold
  rises (bench startup, tt, inner nodes written out).
- **The bias cell's npn13G2 sat at VCE 1.555 V at slow_cold.** Its collector was VBE plus mn6's
  VGS. A PMOS follower in its own well now lifts the collector by its VSG to mn6's gate, so the
  collector sits near VBE (0.49 to 0.80 V at 3.6 V over -40 to 125 C at all three corners).
- **lsup kept its state when vlogic was lost.** A shifter that was high when vlogic fell stayed
  high, so a loss during the search left the loop open on ihold. vlsense now detects the rail
  (a thick-oxide NMOS on vlogic against 30 nA), and its lost output pulls every shifter's set
  node low, so cal, hold and eq fall and the trim lines return to mid code.

## OTA, trim DAC and calibration switches

- **Trim step drifted from 0.86 to 1.22 mV over temperature.** The DAC units were mirrored
  straight from the nz rail (l=4u) into l=40u devices, and that ratio drifts with temperature. A
  local unit reference at the units' own length (a stack of four nz devices, a PMOS turn-round and
  a 12-finger diode) fixed it: 1.01 to 1.04 mV.
- **The comparator oscillated in cal and flipped 0.2 mV decisions.** Out's rail-to-rail swing
  kicked pb and pz through the stage-2 source's gate-drain capacitance, which moved the tail and
  ihold. The stage-2 source gates and the isink gates are now held on local caps while cal is
  high, so the kick never reaches the shared rails.
- **Out stalled near 2.3 V and decisions took 4.1 us.** With 1 pF hold caps the kicks onto the
  held gates cut stage 2's net current. 3.7 pF hold caps and a smaller stage-2 NMOS fixed it.
- **Systematic offset of -0.18 mV.** The first stage-2 NMOS (2u/2u) left out1 96 mV above the
  diode node. It is now 2.5u/1u.

## Whole circuit

- **The first trial picked code 15 for a part whose null is at 16.** With 8 cycles of open, V_REF
  was still settling under ihold when the trials began, and its drift reached the diode node
  through Cc as about 0.5 mV of offset (bench calnom, tt: residual 0.95 mV). The loop also needed
  about 30 us from power-up, so the offset read before calibration was not settled. Settle is now
  40 cycles and open 24; the residual is 0.043 mV.
- **The temperature sweep failed at slow_cold and fast_hot.** The operating point found from
  scratch at -40 C did not converge there. The sweep now runs out from 27 C in both directions.
- **The power-up benches took three times as long as needed.** A transistor-level buffer on the
  1 MHz clock forced small time steps at every edge. The clock now enters the controller from its
  source resistance, and the 1 ms ramp run takes about 3 minutes.
- **The controller started at code 0 in d_cosim.** Verilator starts with cleared flops and sees
  no falling edge of a reset that is low from the start, so the code register never took its
  reset value of 16. The register now holds the trim lines, whose reset value is all zero.

## Stretch rows

- **V_REF sigma after calibration is 11.2 mV against the 4 mV stretch (attempt 1 of 3).** Bench
  offset, tt, 20 samples, schematic. The design has Q1 of four HBT units, for which the plan
  estimated 13 mV from HBT area mismatch alone, and the trim leaves up to 0.5 mV of offset, which
  the loop multiplies by 16.5 mV/mV. No change has been tried yet; larger Q1 and Q8 arrays and a
  finer trim step are the candidates for the next attempts. Listed in signoff/pending.
