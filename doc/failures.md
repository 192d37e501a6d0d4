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
  starts on its conducting side. V_REF now moves by less than 1 uV over the last 100 us of a 400 us run
  at every corner (bench startup), and the benches print that drift under its own row.
- **The preset drew up to 0.19 mA while run was low.** Its pull-downs were 0.5u/20u switches
  with the supply on their gates, about 3.4 uA a sense gate, and the two mirror chains multiply
  that by about 85. Each pull-down is now a copy of half a pb unit, fed only while preset is
  high. The largest 1 us average of the supply current fell from 173, 274 and 87 uA to 32, 48
  and 20 uA at tt, slow_cold and fast_hot (bench startup, 10 us ramp, schematic with the
  extracted core), and V_REF settles as before.
- **The pb-copy pull-downs leaked at 125 C.** An off 1u/4u pull-down leaked 8.7 pA at fast_hot,
  ten times the switch that it replaced and 1% of the sense current, and V_REF fell by 24 uV. A
  0.5u/20u switch at the foot of each pull-down brought the leak to 0.85 pA.
- **A weaker bias kick raised the power-up current.** The rest of the peak at slow_cold is the
  bias kick (about 24 uA), the V_REF kick (9 uA), stage 2 (3 uA) and the capacitance on vdd
  (12 uA). With xmpkick at 1u/4u the peak rose to 71.5 uA at tt (block deck, 10 us ramp), and
  the run stopped with "timestep too small" at slow_cold, so the kick stays at 1u/1u.
- **The preset lifted Qc's collector to 1.48 V.** With the followers' drains held low, Qc had no
  base drive while vdd ramped, and its holder pulled cc up to 1.48 V at 6.9 us (bench startup, tt,
  largest VCE through the run). The preset now also holds both collectors low, and the largest
  VCE of the run is the core's 0.70 V.
- **The offset search started while the loop was still coming up.** ok rose at 10 us, but the
  V_REF kick (a 0.5u/20u follower) fought the OTA's output stage, and V_REF crept from 0.37 to
  0.66 V over 30 us. At tt hold rose at 52 us with V_REF at 1.13 V. The kick is now 2u/4u and
  ok also waits for the kick to end. At tt V_REF is 1.2000 V when hold rises at 55.5 us, within
  0.6 mV of its final value at the same code (bench vlloss, tt, schematic with the extracted core
  and pair).
- **The bias cell's npn13G2 sat at VCE 1.555 V at slow_cold.** Its collector was VBE plus mn6's
  VGS. A PMOS follower in its own well now lifts the collector by its VSG to mn6's gate, so the
  collector sits near VBE (0.49 to 0.80 V at 3.6 V over -40 to 125 C at all three corners).
- **On a 1 ms supply ramp the bias cell's q1 saw up to 1.58 V.** Below about 1.6 V of vdd, mn6
  has no headroom, q1 gets no base current, and mp7 pulled the collector up with vdd: 1.35 V at
  tt and 1.58 V at slow_cold, at tens of nA. An NMOS diode from qc to qb, meant to pass mp7's
  current into the base, clamped only to 1.51 V at slow_cold and leaked into the base when hot.
  A PMOS diode (mpdrop, 0.5u/8u) between mp7 and the collector now keeps it a threshold below
  vdd (0.72 V at ss and -40 C) until the loop runs. The largest VCE on the 1 ms ramp is 0.81,
  0.69 and 0.51 V at slow_cold, tt and fast_hot (bench startup, ramp_us=1000), and the bias
  loop's phase margin is unchanged (bench biasloop).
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
- **The trim step still drifted by -4% and +6% with units from I_Z.** The input pair runs in
  moderate inversion (gm/Id near 22 against about 30 in weak inversion), and its gm/Id falls as
  I_P raises its inversion level with temperature, so a flat unit gave a rising step at every
  corner (0.972 to 1.068 mV at tt). The unit reference is now I_Z / 2 less I_P / 13, turned
  round 7:4 into the 12-finger diode, and the step stays within 0.57% of its 27 C value (bench
  trimstep, every corner, extracted pair). A first cut with I_P / 12 over-corrected (+0.6% at
  -40 C, -0.5% at 125 C), because the real mirrors' errors moved the best ratio.
- **A cal-high window in bench trimstep oscillated by 100 mV.** With cal high the Miller
  capacitor moves to the diode node, so the follower rig has no compensation. The quarter unit
  was measured instead with operating points in a scratch deck, with the DAC's cal pin driven
  apart from the OTA's: -0.249 to -0.251 of a step at every corner at -40, 27 and 125 C.
- **Operating points of the trim rig landed in false states.** Gmin and source stepping failed
  in about one point in eight, and the pseudo-transient stopped with I_Z still rising (a step of
  0.85 mV at tt and 0 C). Node sets on the bias rails fixed every point from -40 to 125 C, and
  bench trimstep compares its 27 C operating points with its own transient.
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

- **A power-up run took ten times as long on the extracted core.** Magic's netlist of the core
  holds about 1,300 coupling capacitors of a few aF between the resistor segments' joints, which
  fill the circuit matrix. A 60 us run took 47 s on the schematic and had not ended after 8
  minutes on the extraction, and the 400 us power-up ran past signoff's 30-minute limit at
  fast_hot. Moving every coupling capacitor under 1 fF to ground on both of its nets
  (`tools/lumpcaps.py`, 245 of 1,569 kept) brought the run back to 45 s.
- **One mismatch sample of bench offset stopped at 13 us with "timestep too small".** Sample 15
  at tt (schematic) failed in the bias cell's q1 while every bias node was steady and V_REF was
  still rising under the kick. The run passes with abstol tightened from 1 pA to 0.1 pA, and also
  with gmin or rshunt changed, so it is a convergence failure of the HBT model and not of the
  circuit. abstol=1e-13 is now in the configuration's options.

- **The power-up benches at reltol=1e-3 stopped with "timestep too small".** In two full runs
  four of 20 samples of bench offset stopped between 8.3 and 8.5 us of the 10 us ramp, and the
  1 ms ramp at fast_hot at 715 us, each with the trouble in the bias cell's q1 (once in a core
  HBT). The kit's self-heating is not the cause: with it off, a sample stopped at the same time.
  A tighter abstol, gmin, itl4 and trtol did not help. At reltol=5e-4 one sample (2) stopped,
  and CI's run at 5e-4 failed on it. With the KLU solver in place of Sparse that sample ran
  through, but CI's next run, at 5e-4 with KLU, stopped in sample 3 at 8.54 us and at slow_cold,
  125 C and 3.6 V at 6.80 us (in the curvature term's Qd), and at 1e-3 with KLU sample 3 and the
  1 ms ramp at fast_hot stopped. Bench vlloss stopped at tt and fast_hot at 1e-3 and at 5e-4
  while vlogic fell through the lsup latches' threshold (at 95.7 us in every corner).
  A stop is reproducible: the same deck stops at the same time point on every run, here and in
  CI, while any change to a deck or a cell draws its time steps anew. So each power-up deck runs
  at a setting at which every one of its runs went through here: bench calnom at 5e-4 with
  Sparse, bench vlloss at 1e-4, benches offset and startup at 3e-4 with the KLU solver.
  Two stops were read node by node. In sample 3 q1 sat in saturation from 7 us, its base up to
  50 mV above its collector, and it stopped at 8.54 us as it came out (VBE 0.36 V). With mn6
  narrower (1u/4u) and mpf wider (16u/1u) the collector stayed 0.1 to 0.3 V above the base
  through the ramp, but sample 12 then stopped at 7.04 us with q1 still off (VBE 53 mV, VCE
  0.14 V). A stop therefore needs no saturation. Those sizes were not kept: they did not stop
  the stalls, and the cell is signed off at its present sizes.
  With the PMOS diode on q1's collector, bench trimstep also stopped at fast_hot and 27 C, at
  0.46 us of its ramp and at reltol=1e-4: near zero supply that collector hangs between two
  devices that are both off. A shunt of 1 fS from every node to ground (rshunt=1e15 in the
  configuration's options) brought that run through.
- **Bench trimstep stopped a few ns into a code edge.** CI's copy with the planted fault
  trim_unit_diode_10 stopped at fast_hot and -40 C at 300.003 us, 3 ns into the edge from code
  17 to 18, again in q1 or at node vdd. Runs of bench trimstep at tt and 27 C with the code's
  edge time swept from 10 to 29 ns stopped in 5 of 20. In scratch copies of q1's model the count
  stayed at 4 to 7 of 20 with the self-heating, the quasi-saturation, the substrate network, the
  avalanche, the series resistances or all junction charges taken out; with a plain Gummel-Poon
  transistor in q1's place it was 1 of 20 (at node vdd), and with 1 nF on vdd 1 of 20. So it is
  a Newton failure of the HBT model after a long step, not a fault of the circuit, and no option
  alone cures it (trtol 3: 2 of 20; chgtol 1e-15: 3; method=trap: 20). The number of stops falls
  with the longest step: 1 us gives 5 of 20, 500 ns 3, 200 ns 0 at 27 C but one corner of the
  fault's copy at -40 C, 100 ns 0 of 20 at 27 C and 2 of 20 at -40 C. At 100 ns every corner of
  the bench and of both planted faults' copies (27 runs) goes through, for three times the CPU
  time of 1 us steps; the bench runs at 100 ns. With mn6 and mpf at the sizes above and 1 nF
  on vdd, 0 of 20 stopped at 27 C and at -40 C (100 ns steps); the bench kept its supply as it
  was, at which all of its runs and both faults' copies go through.

## CI time

- **CI missed 150 core-minutes on 8 cores (attempts 1 to 3).**
  Before, CI took 195 core-minutes on 8 cores and 172 pinned, in 89 minutes.
  - Attempt 1: the power-up decks stop 270 us after the ramp instead of 400, have 20 ns clock
    edges instead of 5 ns, and stop the clock 200 cycles after the ramp, at reltol=1e-3. Bench
    calnom took 152 s of CPU instead of 323 s with the same figures, but at 1e-3 runs of
    benches offset and startup stalled (above).
  - Attempt 2: reltol=5e-4 with the KLU solver. CI took 29.5 minutes and 174 core-minutes on 8
    cores, and two runs stalled.
  - Attempt 3: each power-up deck at a setting at which all of its runs went through (Sparse at
    5e-4 for startup and calnom, 3e-4 with KLU for offset, 1e-4 for vlloss). CI passed in
    46.2 minutes and 264 core-minutes on 8 cores; pinned to two cores see the README. The three
    1 ms ramp runs took 18 to 28 minutes each at 5e-4 with Sparse, against 10 to 12 with KLU.
    In the same run the unchanged decks of benches cmpdecide and trimstep took 1.9 and 2.2
    times as long as in attempt 2, so the machine's load moves these figures by up to twice.
  Bench startup then moved to 3e-4 with KLU, at which its nine runs went through in 2,903 s of
  CPU on four cores (852 s wall) against 5,847 s of run time in attempt 3's CI. CI of commit
  14da850 then took 35.3 minutes and 185.7 core-minutes on 8 cores, still over 150.
  What would bring it down further: the cause of the HBT model's stalls, so that every deck can run at
  5e-4 or looser with KLU; attempt 2, at 5e-4 with KLU, took 174 core-minutes with two stalls.
  The 8-core figure was the wrong measure. Pinned to two cores, where no other run shares the
  cores' pipelines, `.ci/run` of commit fd64d94 (the decks of 14da850) took 42.3 minutes and
  79.7 core-minutes on a clean clone with an empty HOME, and the design review's own pinned run
  of the same commit 57.4 minutes and 109.4 core-minutes. Both are inside 100 minutes and 150
  core-minutes, so the item is closed. The stalls still bound the tolerances of the power-up
  decks, and every deck or cell that changes needs its power-up benches run whole again.
- **CI over its time again with the TC trim (open, no attempt yet).** `.ci/run` of commit
  2c0f166, pinned to two cores on a clean clone with an empty HOME, took 100.8 minutes and
  191.4 core-minutes, against 100 and 150. The run folders' times put bench offset at 64
  core-minutes (its power-ups now at 2e-4 with KLU, where 3e-4 stalled three samples once the TC
  trim was in, plus each sample's TC search and two sweeps), bench startup at 49 (15 power-ups,
  six of them at codes -63 and +63), bench tcstep at 28 and the planted fault's tcstep run at 9
  (127 operating points from scratch at each corner, about 4.5 s each: neither a dc sweep over
  the code nor Newton from the last code converges across the level shifters' flip, and a
  sweep of the lines through their threshold in 0.05-code steps still needed gmin stepping at
  every flip; KLU, gmin factor 100, source stepping alone and nodesets at every node were each
  slower or failed, scratch runs of the bench), bench vlloss at 9. Listed in signoff/pending
  as ci_time.

## TC trim

- **One unit for both signs.** The first cell had one bank of 4.5 nA units steered to Q8's node
  or node a. At node a the steps grew from 0.93 mV at code -1 to 1.53 mV at code -54, over the
  1.5 mV of tc_trim_step_max, and an operating point from scratch at codes -56 to -63 found a
  second state, node a held below b and V_REF near 0.74 V (the state of design review R2), which
  a transient from code 0 does not reach (1.1215 V at code -63). The sign now picks the unit
  reference, and a negative unit is about three quarters of a positive one (bench tcstep, tt).
  With 0.85 of it the operating points at codes -58 to -63 still found only the low state.
- **The full-scale shift fell short of PTAT.** With the units a pure share of I_P, the shift at
  codes -63 and +63 was 5.2% and 3.6% above its 27 C value times T / 300.15 K at -40 C, and 4.2%
  and 2.5% below at 125 C (tcstep, tt): the units rose more slowly with temperature than the
  core's branch current. A flat share of I_Z taken from the units' diode steepens their law; a
  third of the net current overcorrected (-4.8% and +7.7% at code -63), a sixth to a quarter is
  drawn (scratch copies of tcstep's rig, tt, extracted core).
- **The flat share broke the static rig's operating points.** Drawn as 24 nz units in series,
  it left 23 nodes between devices that are off until the bias is up, and the operating point
  from scratch of benches psrr (slow_cold) and corevref (fast_hot) failed gmin and source
  stepping, where they had converged without the cell. Six narrow devices (w=0.5u l=4u) of the
  same ratio converge (scratch copies of both decks).
- **The direct Newton attempt of an operating point.** With the TC trim in the circuit the
  operating point from scratch failed altogether (gmin and source stepping and the transient op)
  in bench loop and biasloop at tt and corevref at fast_hot, and at code -63 at fast_hot in bench
  tcstep, where the same point converged when the direct Newton attempt was skipped. Every
  configuration now runs with `noopiter`: each operating point from scratch goes straight to
  gmin stepping (scratch copies of the three decks: pm 86.81 deg at tt as before).
- **Bench tcstep's operating points at slow_cold.** Each of the 127 codes is an operating point
  from scratch, and at slow_cold the one at code -32 failed gmin and source stepping and the
  transient op (bench tcstep, slow_cold, extracted core), so the run gave no figure there; the
  planted fault's run at tt crashed the same way at one code (CI run of 37829de). Attempt 1: KLU,
  40% less CPU, failed four other codes at fast_hot. Attempt 2: 1 pS from every node to ground in
  place of 1 fS passed code -32 at slow_cold and failed code 1 at tt. Attempt 3: the direct
  Newton attempt skipped (kept; without it fast_hot failed at code -63). A sweep from 125 C down
  to 27 C for each code converged at slow_cold at about three times the CPU, and its first point
  from scratch at 125 C failed at tt. Fix: nodesets at the working point's main nodes (the rails,
  the core's nodes, the OTA's stages, the bias loop and the start-up's run latch, from tt at code
  0, rounded). From them gmin stepping converged at every code at tt, slow_cold and fast_hot and
  on the planted fault's cell, at the same CPU (scratch runs of the bench; V_REF within 2 uV of
  the runs without them where both converged). With them, KLU still failed code -32 at
  slow_cold and code -63 at tt, and source stepping alone failed everywhere, so Sparse with
  gmin stepping stays.
- **No dc sweep over the code.** A dc sweep of a source that sets the code's lines needed gmin
  stepping at nearly every point and took 4 to 28 s a point: each change of code flips level
  shifters, and Newton from the last solution did not converge across the flip. Each code is now
  its own operating point from scratch (about 3 s at tt), with the direct Newton attempt, which
  never converged, skipped (`option noopiter`, 30% less CPU than the default).
- **A temperature sweep starts from the last solution.** In bench tcstep a dc temperature sweep
  run after a transient, or after the operating points with `noopiter`, started from that
  solution and settled at 1.236 or 1.256 V at code 0 against 1.1994 V. Each code's sweeps now
  follow its own operating point, and each sweep's 27 C point is compared with it (row
  tc_trim_sweep_start).
- **The power-up's peak supply current rose over its own limit (attempts 1 to 5).** With
  the cell in the circuit, idd_peak at slow_cold reads 53.8 uA (48.4 before) at code 0, in the
  window 8.3 to 9.3 us of the 10 us ramp, while every TC line is still low.
  - Isolation (scratch copies of bench startup at slow_cold, 10 us ramp, code 0, with a 0 V
    source in each block's supply): the start-up cell draws 40.9 uA of the window, the OTA 8.3,
    curv 2.8, bias 1.6 and the trim cell itself 0.16. With the cell taken out the peak is 48.3 uA,
    with only its four pb stacks taken out 48.3 uA, and with the stacks replaced by an ideal
    0.5 pF from pb to vdd 54.1 uA. So the current is the start-up cell's, and the cause is the
    load of the stacks' 32 gates on the pb rail: the bias cell's mn2 pulls pb down from vdd in
    the kick more slowly, the start-up cell's run latch rises 0.46 us later (9.33 against
    8.87 us), and its kick runs on into a higher supply. About 11 uA for each pF on pb at
    slow_cold; 48.3 uA is the floor of any trim cell on pb.
  - Attempt 1: the units' dump switches removed; the run stalled in the HBT model at 11.2 us
    and gave no figure, so the dumps stay.
  - Attempt 2: one stack of three pb units for positive codes and one of four for negative (seven
    gates, 15-finger diode): 49.8 uA at slow_cold, and tcstep at tt held (least step 0.73 mV,
    reach 56.5 mV, shape 1.04%), but at fast_hot the operating points at codes -62 and -63 fell
    into the second state (V_REF 0.702 V, design review R2).
  - Attempt 3: one stack of four for both signs, its fourth unit shorted for positive codes:
    49.2 uA at slow_cold, 32.4 at tt, 20.0 at fast_hot, start-up at codes -63 and +63 at
    slow_cold within 147.5 us; at fast_hot codes -62 and -63 again fell into the second state
    (least step 0.008 mV). The same share as two stacks of eight converged, so it is the short
    stack that steers gmin stepping into that state, not the size of the sink.
  - Attempt 4: the stacks kept, their gates on a line of their own held at vdd while the
    start-up cell kicks (net preset) and joined to pb once the bias runs: 48.3 uA at slow_cold,
    but bench tcstep's operating point at code 46 at tt failed gmin and source stepping, and at
    fast_hot the line's charge lifted pb by about 0.14 V when it joined, starving the bias:
    V_REF sat at 0.6 V until 8.5 us and the peak there rose from 20.8 to 27.6 uA.
  - Attempt 5: attempt 3 with a 16-finger diode (scratch copy, every power-up bench run whole
    while CI ran): idd_peak 49.16 uA at slow_cold and at most 32.4 uA elsewhere, all 15 runs of
    bench startup through (start-up 146.2 to 147.5 us), all 20 of bench offset through (trimmed
    TC 2.9 to 27.8 ppm/C, offset_residual 0.241 mV), bench tcstep met at every corner (least
    step 0.68, 0.67 and 0.70 mV at tt, slow_cold and fast_hot, reach 52.0, 50.9 and 53.6 mV,
    shape within 1.47%), no code in the second state. But the planted fault's run at tt failed
    the operating point at code 5 (gmin and source stepping and the transient op), so the fault
    gives no figure, and the reach at slow_cold keeps 0.9 mV of margin.
  Fix: attempt 5, with bench tcstep's nodesets extended to the trim cell's own diode and
  reference nodes (0.45 V), from which the planted fault's run converged at every code (least
  step -0.0001 mV at code 32) and the three corners gave the figures of the runs without them
  (least step 0.68, 0.67 and 0.70 mV, reach 52.0, 50.9 and 53.6 mV, shape within 1.48%; scratch
  runs of the bench). idd_peak left signoff/pending.
- **Bench offset's power-ups stalled with the cell in the circuit.** At the bench's 3e-4 with
  KLU, samples 12, 13 and 14 stopped with "timestep too small" in the curvature term's Qd at
  8.6 us of the ramp (CI runs of commits 85e1a10 and cc38c2d), where all 20 had gone through
  before. Skipping the direct Newton attempt made no difference; at 2e-4 with KLU samples 13 and
  14 go through with equal figures in both settings of noopiter (scratch copies of CI's decks).
  The bench now runs at 2e-4.
- **Trimmed TC of the mismatch samples (open, attempts 1 to 3).** After the trim at 27 C,
  sample 16 reads 28.4 ppm/C against 25, and samples 5 and 11 18.5 and 14.4 ppm/C (bench offset,
  tt, 20 samples, CI run of 37829de on 8 cores; mean 8.7 ppm/C). Sample 16's offset code is one
  from mid and its residual -0.11 mV, so neither the residual's flat error (about 1 mV of tilt)
  nor the offset DAC's drift (about 0.3 mV) explains its steady 5.7 mV fall over the range.
  - Diagnosis: sample 16's deck run again with one class of the kit's mismatch, or one cell's,
    held at nominal while every random draw stays in its order (a copy of the kit's models with
    each mismatch term multiplied by zero after it is drawn; the same deck with every term kept
    gives 28.36 ppm/C again). MOS mismatch held: 6.68 ppm/C. Of the MOS: the OTA and its trim
    DAC held, 7.40; the OTA's mirror load alone (xload1, xload2), 12.0; the input pair alone,
    21.7; the offset DAC, 27.9; the bias, 27.2; the curvature mirrors, 28.2; the TC trim's
    units, 28.4. The load's share of the offset (its threshold mismatch times gm of the load over
    gm1) drifts with temperature where the offset DAC's correction follows gm1, so what the
    calibration nulls at 27 C comes back as a tilt that is zero at 27 C, which a PTAT trim
    cannot take out.
  - Attempt 1: the load at four times its area, w=8u l=20u, the same W/L (scratch copy). Sample
    16 read 18.6 ppm/C, but 3 of the 20 samples stalled in the curvature term's Qd at 9.2 us of
    the ramp, and idd_peak at slow_cold rose to 57.7 uA (53.8).
  - Attempt 2: the load at nine times its area, w=12u l=30u (scratch copy). All 20 samples ran:
    trimmed TC 3.3 to 22.8 ppm/C, worst sample 20, 5 above 10 ppm/C; offset_residual 0.333 mV
    against 0.35 (0.262 before), phase margin 83.5 deg at tt. But bench startup stalled at
    slow_cold in Qd at 13.9 us at the bench's 3e-4, and at 2e-4, where it ran, idd_peak read
    67.4 uA: the larger load raises the power-up peak, which is already over its own 50 uA.
  - Attempt 3: the load at a quarter of its W/L in the same area (w=2u l=20u), so its gm and
    share halve, with stage 2 lengthened to l=4u to keep out1 balanced against the diode.
    The loop's dc gain fell from 45.8 to 40.8 dB at tt (bench loop), bench calnom stalled, and sample 16
    read 300 ppm/C: rejected.
  The load stays at w=4u l=10u. The lead is attempt 2's load once the power-up peak is
  understood (idd_peak above). Listed in signoff/pending.
- **No transient in the static rig.** A transient from code 0's operating point with the lines
  stepped to a full-scale code stalled the time step in the HBT model (bias q1 or a core unit) as
  the level shifters flipped: at the rig's reltol=1e-4 with edges of 10 ns, 20 ns, 100 ns, 1 us
  and 5 us (one passed at 5 us, then failed after a cell change), with method=trap, and with KLU
  at 1e-4, 3e-4 (passing only at one code and edge) and 5e-4. The settled transients at codes
  -63 and +63 are bench startup's power-ups, which agree with tcstep's operating points at tt
  within 1 uV (doc/tctrim.md).
- **A temperature set before reset is lost.** ngspice's reset reads the deck again, its `.temp`
  included, so `option temp=125` followed by reset and a transient ran at 27 C (a scratch deck of
  one MOS diode, one npn13G2 and one rppd resistor: the log read "Doing analysis at TEMP = 27"
  and the node voltages were 27 C's). Set after reset, the transient runs at 125 C and equals an
  operating point of a deck read at `.temp 125`, HBT, PSP and resistor alike. Bench tcpowerup
  sets the temperature after each reset, and its record treats a power-up whose log names
  another temperature as missing; where the offset codes agree, each power-up lies within 5 uV
  of the sample's trimmed curve from the dc sweep.
- **d_cosim warns on the later power-ups of one ngspice run.** Each power-up after the first in
  bench tcpowerup logs "output scheduled with impossible delay (-4.01e-09) at 5.01e-09" from the
  controller. ngspice's Verilator shim keeps the table of the outputs' last values in a static
  array, which outlives reset, so the new model's first outputs are compared with the last run's.
  It changes nothing here: at the end of every power-up each control line sits within 7 uV of
  its rail, ready rises at 155.51 to 155.52 us as in the first run, and fresh ngspice runs of the same
  power-ups (samples 5, 12 and 15) gave the same codes and V_REF to 1 uV.
- **Sample 9's power-up at 125 C stopped (record).** In `make tc-trim-record` the third
  transient of sample 9's run stopped with "timestep too small" at 85.6 us in the bias cell's q1
  (the kit's npn13G2 model), at bench offset's reltol=2e-4 with KLU. The same power-up alone in a
  fresh ngspice, cut from the run's own deck, went through at 2e-4, 3e-4 and 1e-4 (offset code
  32, V_REF within 4 uV of the trimmed curve), so it is the model's stall, which depends on the
  run's history, and not the circuit. The record gives the fresh run's figures beside the
  failure (The TC trim, section The power-up record).

## Stretch rows

- **V_REF sigma after calibration misses the 4 mV stretch (attempts 1 to 3).**
  - Attempt 1, on the first circuit: 11.2 mV (bench offset, tt, 20 samples, schematic). The
    plan's estimate for the HBT area mismatch of the core alone is 13 mV at four Q1 units, and
    the trim leaves up to 0.5 mV of offset, which the loop multiplies by about 16 mV/mV.
  - Attempt 2 split the spread (`make vref-sigma`, bench offset, tt, 20 samples, schematic).
    The bench prints the signed residual, and `tools/sigmasplit.py` takes the loop's gain from
    each sample's own move by calibration (15.8 mV/mV, from the 14 samples whose code moved).
    V_REF after calibration spreads by 18.5 mV sigma (19 samples, sample 15 failed as above,
    before the abstol change). The residual, 0.268 mV sigma, accounts for 4.2 mV of it and the
    core for 16.2 mV. The residual's share alone is above 4 mV: a search that rounds to within
    half of the specification's 1 mV step leaves a uniform residual of 0.29 mV sigma, 4.6 mV of
    V_REF at this gain, whatever the core does.
  - Attempt 3 ran the same bench with Q1 and Q8 at twice their units (8 and 64,
    `tools/q1x2.patch` on a copy, not drawn). The core's share fell from 16.2 to 10.3 mV and
    the residual's stayed at 4.3 mV (11.7 mV in all). The core's share scales about as the
    square root of the HBT area, so the core would need about 16 times its HBT area to come
    under 4 mV, and the residual still would not.
  Q1 stays at four units. The row stays listed in signoff/pending as out of reach with the
  specification's trim step.
- **The TC of calibrated parts exceeds 25 ppm/C in four of six samples (open).** `make
  calibrated-tc` (bench caltc, tt, schematic) reads 51.6, 67.3, 24.6, 55.0, 60.4 and 20.7 ppm/C
  after each sample's own calibration. The error left is PTAT, in the core's V_BE difference or
  the ratio that scales it, and calibration nulls only the OTA's offset. It is the core's share
  of the V_REF spread above, about 2.8 ppm/C for each mV off nominal at 27 C. Twice the HBT
  area divides it by about 1.4. A trim of V_REF itself at 27 C would remove it, but the
  specification's calibration is an offset null at power-up with no reference to trim against.
  Listed in signoff/pending.

## Model, controller checks and flow

- **The IP's offset is not linear in the code at the ends of the range.** The model's first fit
  took the offset at codes 0, 16 and 31 from the whole IP with the loop closed. Away from the
  null the loop moves the core with the offset (V_REF fell to 0.74 V at code 0), the pair's
  operating point follows, and the offset at code 0 came out at 13.8 mV instead of 16. A line
  through codes 0, 16 and 31 then missed codes 8 and 24 by 1.06 mV. The step now comes from the
  OTA in bench trimstep's rig, which holds its operating point at every code (0.055 mV off at
  codes 8 and 24), and only the offset at mid code and the loop's gain come from the whole IP,
  at codes 15, 16 and 17 (bench model, tt, extracted core and pair).
- **The model's transient stopped at the controller's first event.** With the project's
  options (method=gear, reltol=1e-4) every logic case stopped at 1 ns with "timestep too small"
  on the model's internal node. The model's internal states were written as currents of the
  size of their voltages, about 1 A, and the supply filter's second state reaches tens of volts
  on the supply ramp. Written through 1 uS, near the circuit's own currents, every case runs.
  The supply filter's output also had a derivative term (b2 s^2 over the denominator); it is
  now split into a direct term and a strictly proper part.
- **`eq` is an operator in ngspice's expressions.** `wrdata ... v(eq)` stopped with a syntax
  error. The logic bench's deck names that node eqline.
- **Icarus 13 does not take `inside`.** The reset test stopped at "inside expressions not
  supported yet". The two lines of the controller that used it now compare the state with each
  value, which Verilator and the flow's Yosys read as the same logic.
- **The reset test's own search stopped the whole logic bench.** Its first six-trial version
  ended with `$fatal` when the search missed the null, so on the planted controller fault the
  bench exited before it printed logic.failures. The reset test's search is now counted as the
  case reset_search.
- **A clean route leaves the flow's DRC and antenna reports empty.** With no violation the stock
  flow writes `5_route_drc.rpt` and `drt_antennas.log` with nothing in them, which a missing
  report would look like. The flow script reads detailed routing's own count from its JSON
  metrics and runs check_antennas on the final database itself.
- **The platform's tracks miss the cells' grid.** Its Metal1, Metal3 and Metal5 tracks run at a
  0.48 um y pitch against rows of 3.78 um. The flow uses 0.48 um in x and 0.42 um in y on
  Metal1 to Metal5, with a layer adjustment of 0.3 in global routing.
- **One extraction corner.** The platform's RC rules hold a single model, so the flow's SPEF is
  nominal and both timing corners read it. The corners therefore differ in their Liberty only,
  and no worst-case or best-case extraction was run.
