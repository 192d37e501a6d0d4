* empref temperature coefficient: V_REF from -40 to 125 C at the reset state (mid code), TC code 0,
* then again at the TC code that the test program's search finds at 27 C
.include $ROOT/benches/static.inc

* The trim target: V_REF at 27 C at the TC code at which the typical part's box TC is least,
* code +1 of -1 to +4 swept at tt (4.01 ppm/C, against 5.27 at code 0; static rig, extracted core,
* doc/tctrim.md).
.param tc_target=1.20029
vtarget tc_target_value 0 {tc_target}

* Each sweep runs from 125 C down to -40 C in 1 C steps, every point from its solved neighbour:
* its first point is solved from scratch, which at -40 C fails at slow_cold, and with the TC trim
* in the circuit at 27 C failed at fast_hot.
.control
let vl = @vlog[dc]
set vl = $&vl
let target = @vtarget[dc]
set target = $&target
dc temp 125 -40 -1
wrdata tc.txt v(vref)
let untrimmed_uv = (v(vref)[98] - $target) * 1e6
set error_uv = $&untrimmed_uv
destroy all

* The test program's search at 27 C, by operating points from scratch (a step of the code flips
* level shifters, across which Newton from the last solution does not converge; gmin stepping
* straight away, as in bench tcstep): the first code
* is the error from code 0 over the nominal step of its sign (0.87 mV a code up, 0.89 mV down),
* then the code moves one at a time towards the target until V_REF passes it, and the nearer of
* the last two codes is kept.
option temp=27
option noopiter
let first = 0 - ($error_uv) / 870
if $error_uv gt 0
  let first = 0 - ($error_uv) / 890
end
let first = floor(first + 0.5)
if first gt 63
  let first = 63
end
if first lt -63
  let first = -63
end
set code = $&first
set last_code = none
set last_error_uv = 0
set dir = 0
set searching = 1
while $searching eq 1
  let mag = abs($code)
  let b = ($code lt 0) * $vl
  alter vtc6 dc = $&b
  let b = (floor((mag + 0.5) / 32) - 2 * floor((mag + 0.5) / 64)) * $vl
  alter vtc5 dc = $&b
  let b = (floor((mag + 0.5) / 16) - 2 * floor((mag + 0.5) / 32)) * $vl
  alter vtc4 dc = $&b
  let b = (floor((mag + 0.5) / 8) - 2 * floor((mag + 0.5) / 16)) * $vl
  alter vtc3 dc = $&b
  let b = (floor((mag + 0.5) / 4) - 2 * floor((mag + 0.5) / 8)) * $vl
  alter vtc2 dc = $&b
  let b = (floor((mag + 0.5) / 2) - 2 * floor((mag + 0.5) / 4)) * $vl
  alter vtc1 dc = $&b
  let b = (floor(mag + 0.5) - 2 * floor((mag + 0.5) / 2)) * $vl
  alter vtc0 dc = $&b
  op
  let error_uv = (v(vref) - $target) * 1e6
  echo tc search: code $code, V_REF $&error_uv uV from the target
  if $dir eq 0
* the first code: the direction towards the target
    let d = 1 - 2 * (error_uv gt 0)
    set dir = $&d
    set last_code = $code
    set last_error_uv = $&error_uv
    let next = $code + $dir
    set code = $&next
    if abs($code) gt 63
      set code = $last_code
      set searching = 0
    end
  else
    if error_uv * ($dir) ge 0 or abs($code) eq 63
* passed the target (or at the end of the range): keep the nearer of the last two codes
      if abs($last_error_uv) lt abs(error_uv) and error_uv * ($dir) ge 0
        set code = $last_code
      end
      set searching = 0
    else
      set last_code = $code
      set last_error_uv = $&error_uv
      let next = $code + $dir
      set code = $&next
    end
  end
  destroy all
end

* the found code held, and the sweeps again
let mag = abs($code)
let b = ($code lt 0) * $vl
alter vtc6 dc = $&b
let b = (floor((mag + 0.5) / 32) - 2 * floor((mag + 0.5) / 64)) * $vl
alter vtc5 dc = $&b
let b = (floor((mag + 0.5) / 16) - 2 * floor((mag + 0.5) / 32)) * $vl
alter vtc4 dc = $&b
let b = (floor((mag + 0.5) / 8) - 2 * floor((mag + 0.5) / 16)) * $vl
alter vtc3 dc = $&b
let b = (floor((mag + 0.5) / 4) - 2 * floor((mag + 0.5) / 8)) * $vl
alter vtc2 dc = $&b
let b = (floor((mag + 0.5) / 2) - 2 * floor((mag + 0.5) / 4)) * $vl
alter vtc1 dc = $&b
let b = (floor(mag + 0.5) - 2 * floor((mag + 0.5) / 2)) * $vl
alter vtc0 dc = $&b
dc temp 125 -40 -1
wrdata tc_trimmed.txt v(vref)
echo tc_code = $code
let trimmed_error_mv = (v(vref)[98] - $target) * 1e3
echo trimmed_error_mv = $&trimmed_error_mv
.endc
