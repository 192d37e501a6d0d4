Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements
and the plan. They worked concrete cases through it by hand and reported faults that they could
show. A second review of the plan added two more cases (S1 and S2). The table keeps each case,
its severity, what the design does about it, and the test or run that covers it. A row marked
pending names a part that is not built yet, and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - F1
     - A single PTAT-fed base current with its linear part taken back by R1 leaves 13 to 21 mV
       of slope at the hbt corners, because they scale the base current by 1.8 and 0.54.
     - breaks tc_corners
     - Qd, a twin of Qc on the flat current I_Z, sources its base current into t with the
       opposite sign, and r is fitted for zero slope at 27 C at every hbt corner (r = 3.0 at
       typ, wcs and bcs).
     - row tc_corners; ``make betafit`` at hbt typ, wcs and bcs, recorded in doc/betafit.md
   * - F2
     - The flat point is near 1.04 V and the curvature term lowers it, so a gain of 1.10
       leaves V_REF under 1.188 V.
     - breaks vref_typ
     - R3 was set last, with the curvature term in place, for 1.200 V.
     - rows vref_typ and vref_corners (bench startup)
   * - F3
     - Keep-or-clear always ends on the code below the null, so the residual lies anywhere in
       [0, 1) mV.
     - breaks offset_cal
     - A quarter unit in the trim DAC, on during cal only, moves each comparison a quarter step
       below the code under trial. With the half bit as a sixth trial the search rounds to
       within 0.25 mV (it was a half unit and 0.5 mV with five trials).
     - rows offset_cal and offset_residual (bench offset, 20 samples); bench logic's cases 0.05
       step either side of each of the 63 thresholds, row logic_bench
   * - F4
     - With out cut from vref, stage 2 trips at its whole current, about five times its
       closed-loop current, and out1 moves by about 50 mV (0.1 to 0.4 mV input-referred, the
       same sign in every sample).
     - margin of offset_cal
     - isink, a twin of ihold, loads out while cal is high.
     - bench calnom: the residual after calibration without mismatch, own row cal_nominal
       (0.043 mV at tt)
   * - F5
     - After a railed decision out1 must travel about 0.45 V at 7 nA, which takes 3.6 to 9 us
       at 0.5 to 0.2 mV of overdrive, so four cycles a bit widen the residual.
     - breaks offset_cal
     - eq shorts out1 to the load's diode node in the first cycle of each trial, and each bit
       has six cycles.
     - bench cmpdecide at slow_cold, own row cmp_decide
   * - F6
     - When cal falls, Cc moves from a railed out back onto out1 while s_out closes, driving
       the stage-2 gate far off and pulling V_REF towards its zero state.
     - risk to startup, vref and offset rows
     - Cc and Rz hang from vref beyond s_out, and during cal their first-stage plate sits on
       the load's diode node, so the closing step shares only out's own charge.
     - bench offset prints V_REF's least value after cal falls in each of 20 samples (both
       polarities of the last decision occur), own row cal_close
   * - F7
     - The trim step is a current against a weak-inversion gm1, so a part calibrated at 27 C
       drifts with temperature by a share of its correction, which no locked row sees.
     - risk to the product's TC
     - The DAC's units copy a local reference at their own length. Units of I_Z still left a
       step 4% low at -40 C and 6% high at 125 C, since the pair's gm/Id falls as its
       inversion level rises with I_P. The reference is now I_Z less a share of I_P, and the
       step stays within 0.6% of its 27 C value at every corner (design review R4).
     - bench trimstep at -40, 27 and 125 C, rows trim_step and trim_step_flat; TC of
       calibrated mismatch samples recorded by ``make calibrated-tc`` (misses, listed in
       signoff/pending)
   * - F8
     - At slow_cold the supply pin never crosses 3.0 V through its source resistance; on the
       1 ms ramp calibration can end before 3.0 V; the sequence is about 100 cycles.
     - breaks startup and startup_slow_ramp
     - t_start counts from the source's programmed ramp reaching 3.0 V to the later of ready
       and V_REF's last entry into its 0.5% band, and is 0 where both come first. The sequence
       is now 146 cycles from ok (see the controller's page).
     - rows startup and startup_slow_ramp (bench startup); ``make offset-slow-ramp`` runs the
       offset bench on the 1 ms ramp at fast_hot, recorded in doc/calibration.md
   * - F9
     - At slow_cold stage 2 keeps only about 0.57 uA beyond the core, so gm2 and the phase
       margin fall.
     - margin of pm
     - Stage 2's load is at least the core's current plus 1.5 uA at every corner.
     - row pm at slow_cold (bench loop)
   * - S1
     - With the clock stopped in ready, a vdd cycle drops and restores ok with no clock edge,
       so a two-flop synchroniser keeps its ones, ready stays high and no search runs at the
       next power-up.
     - breaks the offset null at every power-up
     - ok low clears the controller asynchronously, as rst_n does, and its release passes
       through two flops.
     - bench ctrl cycles ok with the clock stopped in d_cosim, own row ok_cycle, and
       tests/test_ctrl.py reads the same run; bench logic's case ok_cycle_clock_stopped does it
       around the model, row logic_bench
   * - S2
     - Cancelling the whole 1.7 mV bow takes a curvature term of about -24 mV, which moves by
       -19 and +11 mV at hbt wcs and bcs and uses up the 2% V_REF window.
     - breaks vref_corners
     - M is sized to cancel half the bow. The term is -2.4 mV at typ and moves by -1.8 and
       +1.1 mV at hbt wcs and bcs (betafit), and the V_REF corner budget below holds it.
     - row vref_corners; ``make betafit``

Review of the first circuit
---------------------------

The first whole circuit was then reviewed by reading every cell and bench and by re-running bench
startup with V_REF, ready, the supply current and inner nodes written out, at the three corners,
at ss and ff with 125 C and 3.0 or 3.6 V, and at tt over 3 ms. Each case below has its fix, and a
row of the project's own configuration or a test that would have caught it. Figures are from the
schematic unless the run says otherwise; the core and the OTA pair are extracted in every run of
the whole circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - V_REF was not settled when ready rose. At tt it climbed from 1.2034 V at ready (148.5 us)
       to 1.2081 V near 400 us and settled at 1.2011 V after about 600 us, so t_start by the
       row's own definition was 474 to 523 us. The curvature term's mirror gates were slewed up
       from the off side by a base current of about 1 nA.
     - breaks startup
     - The gains are split into stages of at most eight units a unit of current, and a weak
       preset pulls both sense gates low (and holds both collectors low) while the start-up
       kicks the bias. The V_REF kick is stronger and ok waits for it to end, so the search
       starts on a settled loop. The benches run 400 us and print V_REF's drift over the last
       100 us. At tt ready rises at 153.5 us, V_REF is 1.1994 V and moves by less than 1 uV
       over the last 100 us; t_start is 144.4, 158.5 and 140.2 us at tt, slow_cold and
       fast_hot.
     - rows vref_settled (bench startup) and vref_settled_samples (bench offset, 20 samples);
       ``make startup-long`` runs tt for 3 ms, recorded in doc/calibration.md
   * - B2
     - The bias cell's npn13G2 sat at VCE 1.555 V at slow_cold, VBE plus the follower's VGS.
     - breaks the HBT stress limit away from its stated corner
     - A PMOS follower in its own well lifts q1's collector by its VSG to mn6's gate, so the
       collector sits near VBE. The largest VCE of any HBT through power-up, calibration and
       steady state is 0.72, 0.85 and 0.54 V at tt, slow_cold and fast_hot.
     - row hbt_vce_corners (bench startup, each corner's own supply and temperature)
   * - B3
     - The OTA block benches (trimstep, cmpdecide) were fed from ideal sources in place of the
       bias cell.
     - the rows missed the bias cell's spread
     - benches/rails.inc instantiates the bias cell and the start-up as refloop wires them. The
       benches wait 100 us for the rails and print their move over each window.
     - rows trimstep_rails, cmpdecide_rails, trimstep_bias_runs and cmpdecide_bias_runs, with
       trim_step, trim_bits and cmp_decide at every corner
   * - B4
     - lsup kept its state when vlogic was lost, so a loss with cal or hold high left the loop
       open on ihold.
     - breaks V_REF until the next power-up of vdd
     - vlsense (a thick-oxide NMOS on vlogic against 30 nA) drives lost, which pulls every
       shifter's set node low: cal, hold and eq fall and the trim lines return to mid code.
     - bench vlloss removes vlogic in the middle of the search; rows vlogic_loss and
       vlogic_loss_lines
   * - B5
     - The bias cell's VBE/rz loop had no stability bench.
     - risk of ringing at a corner
     - Bench biasloop breaks the loop at the follower's gate by double injection. The phase
       margin is 71.5, 75.9 and 63.0 deg at tt, slow_cold and fast_hot.
     - row bias_pm
   * - B6
     - trimstep printed only the average step, so a bit of the wrong weight hid in it (a
       one-unit LSB drawn as two reads 1.04 to 1.08 mV and passes).
     - a DAC fault passes trim_step
     - trimstep also toggles each bit alone from mid code, and the half bit. The worst bit is
       within 0.08 LSB of its binary weight at every corner and temperature.
     - row trim_bits; the planted fault trim_lsb_double (0.92 LSB) is caught by it
   * - B7
     - tools/boxtc.py took the span of whatever sweep it was given and accepted a sweep too
       sparse to find the extremes.
     - a wrong TC could pass
     - It judges -40 to 125 C only, with V_REF interpolated at the ends, and rejects a sweep
       that does not cover the range or has a step above 5 C there.
     - known-answer cases in tests/test_boxtc.py

V_REF corner budget
-------------------

The second review's case S2 asked for a budget on V_REF across the corners, against the 2%
window (1.176 to 1.224 V) of row vref_corners. Calibration leaves V_REF at the core's own value
plus the residual offset times the loop's gain from offset to V_REF, 16.5 mV per mV (one trim
step moves V_REF from 1.1842 to 1.2008 V, bench psrr's operating point at tt).

.. list-table::
   :header-rows: 1

   * - item
     - spread of V_REF
     - source
   * - core and curvature term at hbt wcs and bcs
     - +7.5 / -6.0 mV
     - ``make vref-budget``: core and curv with an ideal amplifier, 27 C, MOS and passives
       typical; 1.2002, 1.2077 and 1.1942 V at hbt typ, wcs and bcs
   * - of which the curvature term
     - -1.8 / +1.1 mV
     - ``make betafit``
   * - residual after calibration, 0.5 mV rounding and 0.2 mV more
     - +-11.6 mV
     - gain above
   * - total
     - +19.1 / -17.6 mV
     - against +-24 mV

After calibration without mismatch, V_REF lies between 1.1942 and 1.2024 V over the three
corners (bench startup, extracted core and pair). Mismatch is not part of row vref_corners. The
spread of V_REF after calibration is the stretch row vref_sigma: 18.5 mV sigma (bench offset, tt,
20 samples, schematic), of which the core accounts for 16.2 mV and the residual offset for 4.2 mV
(``make vref-sigma``, recorded in doc/failures.md). The plan's estimate for the HBT area mismatch
of the core alone was 13 mV at four Q1 units.

Review of the plan for the offset null, the TC trim and the buffer
------------------------------------------------------------------

The plan for the next parts (the offset null to half a step, a one-temperature TC trim and a
buffered output) was reviewed by reading and by hand calculation, with a scratch model of the
core built from the cells' unit counts that reproduces the loop's 15.9 mV/mV. Then the drawn core,
the model and the logic were reviewed as built (C1, C2). Parts that are not built yet are named
as such in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - A sink at Q8's node keeps a = b, so it reaches V_REF about 9 times, not the 16 times of
       an offset at the OTA's inputs. One unit size for both signs cannot give both the range
       and the step of the TC trim.
     - breaks the TC trim's range or step
     - Each polarity of the TC trim is sized on its own (about 4.5 nA a unit at Q8's node,
       3.5 nA at node a), with a least-step row so that a group drawn one unit short is caught.
     - not built yet: the TC trim, its bench tcstep and its planted fault
   * - R2
     - A large negative TC code applied while the bias comes up holds a below b, so the V_REF
       kick never ends and ok never rises.
     - breaks startup and iq for a trimmed part
     - The controller forwards the TC code only from the end of its settle state and clears it
       when ok falls.
     - not built yet: bench startup at TC codes -63 and +63
   * - R3
     - TC trim units mirrored straight from the np rail into long channels drift over
       temperature as the offset DAC's first cut did.
     - breaks the TC trim's shape
     - A local unit reference at the units' own length, fed from np through a stack.
     - not built yet: the TC trim's shape row at every corner
   * - R4
     - The offset DAC's step drifted by about 5% each way over temperature while the offset
       that it cancels does not, 1.53 mV at V_REF for each code from mid, which a trim at 27 C
       neither sees nor cancels. The search's residual of up to 0.5 mV adds up to 4.4 mV of
       tilt once a one-temperature trim is applied.
     - breaks a trimmed part's TC
     - The DAC's unit reference is I_Z less a share of I_P, so the step follows gm1, and a sixth
       trial decides a 0.5 mV half bit with a quarter unit in cal, so the search rounds to
       0.25 mV.
     - rows trim_step_flat (bench trimstep, every corner at -40, 27 and 125 C, at most 1%),
       offset_residual (bench offset, 20 samples, at most 0.35 mV) and trim_bits (the half bit
       against half a step); ``make calibrated-tc``, recorded in doc/calibrated_tc.md
   * - R5
     - With the 7 uA that 20 uA leaves at fast_hot, a buffer cannot reach 55 deg at 1 nF and
       settle within 10 us.
     - breaks the buffer's phase margin or settling
     - The buffer's load is 10 to 100 pF, and a Miller buffer with about 4 uA in its output
       device settles in about 5 us at 100 pF.
     - not built yet: the buffered output and its rows
   * - C1
     - CI took 195 core-minutes of CPU on 8 cores and 172 pinned to two cores, where it ran 89
       minutes. A machine may have two cores and CI is stopped at 120 minutes.
     - no later work could land
     - The power-up decks stop 270 us after the ramp, have 20 ns clock edges and stop their
       clock 200 cycles after the ramp. They run at reltol=3e-4 with KLU (bench calnom at 5e-4,
       bench vlloss at 1e-4), since the HBT model stalls ngspice in a few per cent of runs at
       1e-3 and at 5e-4. CI then took 35.3 minutes and 185.7 core-minutes
       on 8 cores, where contention swells the user time, and 42.3 minutes and 79.7
       core-minutes pinned to two cores (commit fd64d94, the same decks), inside 100 minutes
       and 150 core-minutes.
     - the README's CI times; the before and after of every power-up figure in
       doc/calibration.md
   * - C2
     - After calibration four of six mismatch samples reach 51.6 to 67.3 ppm/C, a PTAT error
       of the core's HBT mismatch that the offset null cannot touch.
     - the product misses its headline TC on most real dies
     - The TC trim (R1 to R4).
     - ``make calibrated-tc`` (doc/calibrated_tc.md), listed in signoff/pending until the TC
       trim is built
   * - C3
     - On the 1 ms ramp at fast_hot the search runs below 3.0 V; a part near a rounding edge
       ended one code off.
     - fails offset_residual's 0.35 mV there
     - none: within the specification's 1 mV; documented
     - no CI bench; doc/calibration.md
