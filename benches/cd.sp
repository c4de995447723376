cd: carrier detector threshold searches at k = 4 and 28 and the levels they give
* ==============================================================================
* cd.sp  detector threshold searches and detection levels
* ==============================================================================
.include benches/core_fixture.inc

* 125 kHz carrier, peak differential amplitude set by envelope
Bdiff     diff     0 V = v(envelope) * sin(2 * pi * 125k * time)
Venvelope envelope 0 dc 0

.include benches/trim_search.inc

.control
* The transients run at reltol 1e-3, which halves their cost and moves no code
* or level here against 1e-4.
option reltol=1e-3

* Level steps of 12 us, 4 us of reset and 8 us (one carrier period) of
* integration, six at k = 4 from 152 us and six at k = 28 from 236 us, each
* set after 12 us of settling with strobe high.
set strobe_tail = ( )
foreach first 152u 236u
  let step = 0
  while step lt 6
    let start = $first + step * 12u
    let fall = start + 4u
    let fall_end = fall + 1n
    let rise = start + 12u
    let rise_end = rise + 1n
    set strobe_tail = ( $strobe_tail $&fall $high $&fall_end 0 $&rise 0 $&rise_end $high )
    let step = step + 1
  end
end
set search_bits = ( 2 5 )
set tran_stop = 308u
set tran_max = 250n
.endc

.include benches/cd_search.inc

.control
* input back to the pins, search mode kept for the level steps
alter vcal dc = 0

* ------------------------------------------------------------------------------
* Detection levels
* ------------------------------------------------------------------------------
* Bisection of the peak amplitude in dB over 20 dB, six steps a step size
* k, so the level is found to within 0.16 dB.
set low_mv = ( 0.1 0.9 )
set levels = ( )
set step = 0
foreach slot 1 2
  let code = $codes[$slot]
  foreach bit 5 4 3 2 1 0
    let weight = 2 ^ $bit
    if floor(code / weight) % 2 eq 1
      alter vthr$bit dc = $high
    else
      alter vthr$bit dc = 0
    end
  end
  if $slot eq 1
    stop when time > 151.98u
    resume
    delete all
  end
  let bound = 20 * log10($low_mv[$slot])
  set low_db = "$&bound"
  let bound = bound + 20
  set high_db = "$&bound"
  foreach trial 1 2 3 4 5 6
    let amplitude = 10 ^ (($low_db + $high_db) / 40) * 1e-3
    set amplitude = "$&amplitude"
    alter venvelope dc = $amplitude
    let start = 152u + $step * 12u + ($step ge 6) * 12u
    let stop_at = start + 12u - 20n
    set stop_at = "$&stop_at"
    stop when time > $stop_at
    resume
    delete all
    let last = length(time) - 1
    let middle = ($low_db + $high_db) / 2
    if v(cd)[last] gt $high / 2
      set high_db = "$&middle"
    else
      set low_db = "$&middle"
    end
    let step = $step + 1
    set step = "$&step"
  end

  * the amplitude at the pins over the last step, against the source's
  let window = start + 4u
  set window_from = "$&window"
  let window = start + 12u - 20n
  set window_to = "$&window"
  let pins = v(inp) - v(inn)
  meas tran pin_max max pins from=$window_from to=$window_to
  meas tran pin_min min pins from=$window_from to=$window_to
  let pin_ratio = (pin_max - pin_min) / (2 * $amplitude)
  let level_mvpp = 2 * 10 ^ (($low_db + $high_db) / 40) * pin_ratio
  set levels = ( $levels "$&level_mvpp" )
end
resume

let thr_code_k4 = $codes[1]
let thr_code_k28 = $codes[2]
let level_k4_mvpp = $levels[1]
let level_k28_mvpp = $levels[2]
print thr_code_k4 thr_code_k28 level_k4_mvpp level_k28_mvpp
.endc
.end
