* empref TC trim power-up record: one mismatch sample's run of bench offset at 27 C (power-up, offset
* code, the test program's TC search, the trimmed curve from -40 to 125 C), then the same sample
* powered up again with the controller at -40 C and at 125 C, its 27 C TC code at the TC pins
* Bench offset's deck as it is, so that its part of the run is the same run; the sample's
* mismatch is kept across the resets below.
.include $ROOT/benches/offset.sp
* the TC lines, to show that the controller forwarded the code
.save v(tc6) v(tc5) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0)

.control
* What bench offset's part left in plot const: tc_code and vref_trimmed_v (0 when the search found
* no code), tc_offset_code, tstop of its power-up.
setplot const
let pu_vlogic = @vlog[dc]
let pu_half = pu_vlogic / 2
let pu_tstop = (@vramp[dc] + @vrun[dc]) * 1u
let pu_from = pu_tstop - 100u
let pu_last = pu_tstop - 1u
if vref_trimmed_v le 0
  echo tcpowerup: no TC code at 27 C, so no power-ups at -40 and 125 C
else
  * The chip's memory holds the code from the test at 27 C, and the rig's tcin sources take it from
  * tccode. reset puts back the deck as it was read: the controller's buffers on the lines, the
  * supply's ramp, bench offset's power-up tolerance (reltol=2e-4, KLU), and the deck's .temp, so
  * the temperature is set after it; a temperature set before reset is lost, and the power-up
  * ran at 27 C (doc/failures.md).
  foreach pu_temp -40 125
    setplot const
    alterparam tccode = $&tc_code
    reset
    option temp = $pu_temp
    tran 500n $&pu_tstop
    set pu_name = $pu_temp
    if $pu_temp lt 0
      set pu_name = m40
    end
    * the figures by print, which gives ten digits where echo gives six
    let pu_temp_$pu_name = $pu_temp
    print pu_temp_$pu_name

    meas tran pu_t_ready when v(ready)=$&pu_half rise=1
    let pu_ready_us = pu_t_ready * 1e6
    let ready_us_$pu_name = pu_ready_us
    print ready_us_$pu_name

    * the offset code found, in half steps with trim4 active low, as calrun.inc reads it
    let pu_code = (v(trim4) lt $&pu_half) * 32 + (v(trim3) gt $&pu_half) * 16 + (v(trim2) gt $&pu_half) * 8
    let pu_code = pu_code + (v(trim1) gt $&pu_half) * 4 + (v(trim0) gt $&pu_half) * 2 + (v(trimh) gt $&pu_half)
    meas tran pu_offset_code find pu_code at=$&pu_last
    let offset_code_$pu_name = pu_offset_code
    print offset_code_$pu_name

    * the TC code at the pins, signed: it must be the 27 C code
    let pu_tc = (v(tc5) gt $&pu_half) * 32 + (v(tc4) gt $&pu_half) * 16 + (v(tc3) gt $&pu_half) * 8
    let pu_tc = pu_tc + (v(tc2) gt $&pu_half) * 4 + (v(tc1) gt $&pu_half) * 2 + (v(tc0) gt $&pu_half)
    let pu_tc = pu_tc * (1 - 2 * (v(tc6) gt $&pu_half))
    meas tran pu_tc_code find pu_tc at=$&pu_last
    let tc_code_pins_$pu_name = pu_tc_code
    print tc_code_pins_$pu_name

    * Every line must sit at a rail at the end: the largest distance of the thirteen lines from
    * their nearest rail, in V, to show that none of the controller's outputs was left between
    * levels by the second and third runs of d_cosim in one ngspice process
    let pu_end = length(v(vref)) - 1
    let pu_off_rail = 0
    foreach pu_line tc6 tc5 tc4 tc3 tc2 tc1 tc0 trim4 trim3 trim2 trim1 trim0 trimh
      let pu_level = v($pu_line)[pu_end]
      let pu_off = pu_level * (pu_level lt $&pu_half) + ($&pu_vlogic - pu_level) * (pu_level ge $&pu_half)
      let pu_off_rail = pu_off_rail * (pu_off_rail ge pu_off) + pu_off * (pu_off gt pu_off_rail)
    end
    let lines_off_rail_v_$pu_name = pu_off_rail
    print lines_off_rail_v_$pu_name

    meas tran pu_vref find v(vref) at=$&pu_last
    let vref_pu_$pu_name = pu_vref
    print vref_pu_$pu_name

    * V_REF must have settled: its drift over the last 100 us, judged as bench offset's
    meas tran pu_top max v(vref) from=$&pu_from to=$&pu_tstop
    meas tran pu_bottom min v(vref) from=$&pu_from to=$&pu_tstop
    let vref_drift_mv = (pu_top - pu_bottom) * 1e3
    print vref_drift_mv
    let drift_mv_$pu_name = vref_drift_mv
    print drift_mv_$pu_name
  end
end
.endc
