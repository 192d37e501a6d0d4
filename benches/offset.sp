* empref offset calibration: one power-up of one mismatch sample at 27 C; then the TC trim at
* 27 C with the found offset code held, and V_REF over temperature at both codes
.param ramp_us=10 run_us=270 vlogic_off_us=1e6
* Each run is one mismatch sample: signoff supplies the kit's mismatch models of every device
* (MOS, HBT, resistor, capacitor) and the sample's seed.
.include $ROOT/benches/calrun.inc
* This bench's own tolerance: at the rig's 5e-4 sample 2 stalled the time step in the HBT model,
* and at 3e-4 with the KLU solver every sample went through until the TC trim joined the circuit,
* when samples 12 to 14 stalled at 8.6 us of the ramp; at 2e-4 with KLU samples 13 and 14 go
* through (doc/failures.md).
.options reltol=2e-4 klu

* ---- TC trim of the calibrated part, as at test: after the power-up above, whose figures are
* taken at TC code 0 ----
* The trim target: V_REF at 27 C at which the typical part's box TC is least, as in bench tc
* (code +1 of -1 to +4 swept at tt, doc/tctrim.md). The TC trim's shift is PTAT, so trimming V_REF
* to it at 27 C also removes a PTAT tilt over temperature.
.param tc_target=1.20029
* read back by the search, as the rig's conditions are
vtarget tc_target_value 0 {tc_target}

.control
* What the later analyses need from the power-up is kept in plot const: vectors stay with the plot
* of their analysis.
set tranplot = $curplot
setplot const
let tc_vlogic = @vlog[dc]
let tc_vdd = @vsupval[dc]
let tc_target = @vtarget[dc]
let tc_vref_tran = {$tranplot}.vref_v
let tc_offset_code = {$tranplot}.trim_code
let offset_code_distance = abs(tc_offset_code - 32)
print offset_code_distance

* the found offset code's lines, in half steps with trim4 active low
let oc = tc_offset_code + 0.5
let tc_level4 = (tc_offset_code lt 32) * tc_vlogic
let tc_level3 = (floor(oc / 16) - 2 * floor(oc / 32)) * tc_vlogic
let tc_level2 = (floor(oc / 8) - 2 * floor(oc / 16)) * tc_vlogic
let tc_level1 = (floor(oc / 4) - 2 * floor(oc / 8)) * tc_vlogic
let tc_level0 = (floor(oc / 2) - 2 * floor(oc / 4)) * tc_vlogic
let tc_levelh = (floor(oc) - 2 * floor(oc / 2)) * tc_vlogic

* Each analysis below starts from a reset circuit, which keeps the sample's mismatch: a step of a
* line flips level shifters, from which neither a dc sweep nor Newton from the last solution
* converged, and an operating point found after another one depended on that one. Stage 0 is
* TC code 0 against the transient, stage 1 the search, stage 2 the sweeps at the found code.
let tc_stage = 0
let tc_try = 0
let tc_dir = 0
let tc_last = 0
let tc_last_v = 0
let tc_code = 0
let vref_trimmed_v = 0
while tc_stage lt 3
  * The controller sits in reset. All thirteen lines are cut from its buffers and held by
  * sources through 1 kOhm: the offset code as found and the TC code tc_try, signed.
  reset
  alter rbuf_trim4 = 1g
  alter rbuf_trim3 = 1g
  alter rbuf_trim2 = 1g
  alter rbuf_trim1 = 1g
  alter rbuf_trim0 = 1g
  alter rbuf_trimh = 1g
  alter rbuf_tc6 = 1g
  alter rbuf_tc5 = 1g
  alter rbuf_tc4 = 1g
  alter rbuf_tc3 = 1g
  alter rbuf_tc2 = 1g
  alter rbuf_tc1 = 1g
  alter rbuf_tc0 = 1g
  alter rhold_trim4 = 1k
  alter rhold_trim3 = 1k
  alter rhold_trim2 = 1k
  alter rhold_trim1 = 1k
  alter rhold_trim0 = 1k
  alter rhold_trimh = 1k
  alter rhold_tc6 = 1k
  alter rhold_tc5 = 1k
  alter rhold_tc4 = 1k
  alter rhold_tc3 = 1k
  alter rhold_tc2 = 1k
  alter rhold_tc1 = 1k
  alter rhold_tc0 = 1k
  alter vhold_trim4 dc = $&tc_level4
  alter vhold_trim3 dc = $&tc_level3
  alter vhold_trim2 dc = $&tc_level2
  alter vhold_trim1 dc = $&tc_level1
  alter vhold_trim0 dc = $&tc_level0
  alter vhold_trimh dc = $&tc_levelh
  let mag = abs(tc_try) + 0.5
  let b = (tc_try lt 0) * tc_vlogic
  alter vhold_tc6 dc = $&b
  let b = (floor(mag / 32) - 2 * floor(mag / 64)) * tc_vlogic
  alter vhold_tc5 dc = $&b
  let b = (floor(mag / 16) - 2 * floor(mag / 32)) * tc_vlogic
  alter vhold_tc4 dc = $&b
  let b = (floor(mag / 8) - 2 * floor(mag / 16)) * tc_vlogic
  alter vhold_tc3 dc = $&b
  let b = (floor(mag / 4) - 2 * floor(mag / 8)) * tc_vlogic
  alter vhold_tc2 dc = $&b
  let b = (floor(mag / 2) - 2 * floor(mag / 4)) * tc_vlogic
  alter vhold_tc1 dc = $&b
  let b = (floor(mag) - 2 * floor(mag / 2)) * tc_vlogic
  alter vhold_tc0 dc = $&b
  * the supply's ramp has no dc value of its own
  alter vsup dc = $&tc_vdd
  * With the power-up's KLU solver, 4 of 32 operating points from scratch on four samples failed
  * (gmin and source stepping and the transient op all failed), and so did one sample's sweep at
  * its found code; with Sparse none did. The direct Newton attempt, which never converged here,
  * is skipped.
  option sparse
  option noopiter

  if tc_stage eq 2
    * V_REF over temperature at both codes, out from 27 C both ways in 1 C steps from a solved
    * neighbour, as in bench tc. Each sweep's first point is solved from scratch, so it is
    * checked against the search's V_REF at the found code within 2 mV; a sweep that misses is
    * not written, and tools/boxtc.py then fails the run.
    let tc_stage = 3
    unset appendwrite
    dc temp 27 -40 -1
    let vnow = v(vref)[0]
    set sweepplot = $curplot
    setplot const
    let sweep_error_mv = abs({$sweepplot}.vnow - vref_trimmed_v) * 1e3
    if sweep_error_mv gt 2
      echo offset: the sweep down from 27 C started off the search's operating point
    else
      setplot $sweepplot
      wrdata tc_trimmed.txt v(vref)
      dc temp 27 125 1
      let vnow = v(vref)[0]
      set sweepplot = $curplot
      setplot const
      let sweep_error_mv = abs({$sweepplot}.vnow - vref_trimmed_v) * 1e3
      if sweep_error_mv gt 2
        echo offset: the sweep up from 27 C started off the search's operating point
      else
        setplot $sweepplot
        set appendwrite
        wrdata tc_trimmed.txt v(vref)
        unset appendwrite
        setplot const
      end
    end
  else
    * V_REF at 27 C at code tc_try; -1 if the operating point was not found
    let vnow = -1
    op
    let vnow = v(vref)
    set opplot = $curplot
    setplot const
    let tc_v = {$opplot}.vnow
    let tc_code_tried = tc_try
    let vref_at_code = tc_v
    if tc_stage eq 0
      print tc_code_tried vref_at_code > tc_search.txt
    else
      print tc_code_tried vref_at_code >> tc_search.txt
    end
    let tc_judge = 0
    if tc_v lt 0
      echo offset: no operating point at TC code $&tc_try, no TC trim
      let tc_stage = 3
    else
      if tc_stage eq 0
        * code 0 against the transient's last V_REF: an operating point from scratch can land in
        * a false state, tens of mV away
        let trim_op_error_mv = abs(tc_v - tc_vref_tran) * 1e3
        print trim_op_error_mv
        if trim_op_error_mv gt 2
          echo offset: operating point at TC code 0 off the transient, no TC trim
          let tc_stage = 3
        else
          * The test program's search. The first code is the distance to the target over the
          * nominal step of its sign at tt (0.87 mV a code up, 0.89 mV down), clamped to full
          * scale; then the code moves one at a time towards the target until V_REF passes it,
          * and the nearer of the last two codes is kept.
          let tc_stage = 1
          let dist = tc_target - tc_v
          let first = floor(dist / 0.87e-3 + 0.5) * (dist ge 0) - floor(-dist / 0.89e-3 + 0.5) * (dist lt 0)
          let first = first * (abs(first) le 63) + 63 * (first gt 63) - 63 * (first lt -63)
          * code 0 as the first code is judged on this operating point
          let tc_judge = first eq 0
          let tc_try = first
        end
      else
        let tc_judge = 1
      end
    end
    if tc_judge
      let error = tc_v - tc_target
      let done = 0
      if tc_dir eq 0
        * the first code: the direction of the target from it
        let tc_dir = (error lt 0) - (error gt 0)
        let tc_code = tc_try
        let vref_trimmed_v = tc_v
        let done = tc_dir eq 0
      else
        if (tc_dir * error) ge 0
          * passed: the nearer of the last two codes
          let nearer = abs(error) lt abs(tc_last_v - tc_target)
          let tc_code = nearer * tc_try + (1 - nearer) * tc_last
          let vref_trimmed_v = nearer * tc_v + (1 - nearer) * tc_last_v
          let done = 1
        else
          let tc_code = tc_try
          let vref_trimmed_v = tc_v
        end
      end
      * full scale ends the search short of the target
      if abs(tc_try + tc_dir) gt 63
        let done = 1
      end
      let tc_last = tc_try
      let tc_last_v = tc_v
      if done
        print tc_code
        print vref_trimmed_v
        let tc_stage = 2
        let tc_try = tc_code
      else
        let tc_try = tc_try + tc_dir
      end
    end
  end
end
.endc
