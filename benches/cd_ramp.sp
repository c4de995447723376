cd_ramp: carrier detector in receive at k = 4, hysteresis, detect, release and idle
* ==============================================================================
* cd_ramp.sp  detector receive mode at the k = 4 threshold
* ==============================================================================
.include benches/core_fixture.inc

* 125 kHz carrier, peak differential amplitude set by envelope, with the null
* servo of bench ac for the trim step in volts
Bdiff     diff     0 V = v(envelope) * sin(2 * pi * 125k * time) + v(servo)
Venvelope envelope 0 dc 0
Eservo    servo    0 outn outp 0

* ------------------------------------------------------------------------------
* Detector supply current
* ------------------------------------------------------------------------------
* A second detector on its own supply, on the core's bias rails and controls,
* with nothing on its copy input, gives the detector's own current at idle.
* The switch holds the core's detector node at vss for a short window, where
* the copy runs into Vprobe and the threshold DAC carries nothing.
Vdetector vdd_detector 0 {vdd}
Xspare    vdd_detector 0 en xdut.vbn xdut.vbp spare_copy thr5 thr4 thr3 thr2 thr1 thr0 cdfast strobe
+         spare_cd carrier_detect
Cspare    spare_cd 0 5f
Shold     xdut.rssi_cd probe hold 0 hold_switch
Vprobe    probe    0 dc 0
Vhold     hold     0 dc 0
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

.include benches/trim_search.inc

.control
* ------------------------------------------------------------------------------
* Trim step in volts
* ------------------------------------------------------------------------------
* Input nulls at the found code and with bit 2 flipped, cal low, so one LSB
* is a quarter of their distance.
alter vcal dc = 0
alter eservo gain = 10
let vbit = @vtrim2[dc]
set vtrim2_kept = "$&vbit"
let flipped = $high - $vtrim2_kept
set flipped = "$&flipped"
set nulls = ( )
foreach level $vtrim2_kept $flipped
  alter vtrim2 dc = $level
  op
  * a servo that saturates finds no null, and the run must fail
  if abs(v(outp) - v(outn)) gt 0.05
    echo "Error: the input servo found no null"
    quit 1
  end
  let null = v(servo)
  set nulls = ( $nulls "$&null" )
end
alter vtrim2 dc = $vtrim2_kept
alter eservo gain = 0
let lsb = abs($nulls[2] - $nulls[1]) / 4
set lsb = "$&lsb"

* The transient runs at reltol 1e-3, as bench cd.
option reltol=1e-3

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* 0 to 60 us     threshold search at k = 4
* 72 to 144 us   six level steps in search mode, 4 us reset and 8 us integration
* 144 to 244 us  receive, no carrier, idle check, node held from 230 us
* 244 to 564 us  ramp from the level less 1 dB up to 0.5 dB over it at
*                0.02 dB/us, then down to 4 dB under it
* 600 to 752 us  carrier at twice the level, then off to 1000 us
set strobe_tail = ( )
let step = 0
while step lt 6
  let start = 72u + step * 12u
  let fall = start + 4u
  let fall_end = fall + 1n
  let rise = start + 12u
  let rise_end = rise + 1n
  if step lt 5
    set strobe_tail = ( $strobe_tail $&fall $high $&fall_end 0 $&rise 0 $&rise_end $high )
  else
    set strobe_tail = ( $strobe_tail $&fall $high $&fall_end 0 )
  end
  let step = step + 1
end
set search_bits = ( 2 )
set tran_stop = 1000u
set tran_max = 250n
.endc

.include benches/cd_search.inc

.control
* ------------------------------------------------------------------------------
* Detection level in search mode
* ------------------------------------------------------------------------------
alter vcal dc = 0
let code = $codes[1]
foreach bit 5 4 3 2 1 0
  let weight = 2 ^ $bit
  if floor(code / weight) % 2 eq 1
    alter vthr$bit dc = $high
  else
    alter vthr$bit dc = 0
  end
end
set low_db = -20
set high_db = 0
foreach step 0 1 2 3 4 5
  if $step eq 0
    stop when time > 71.98u
    resume
    delete all
  end
  let amplitude = 10 ^ (($low_db + $high_db) / 40) * 1e-3
  set amplitude = "$&amplitude"
  alter venvelope dc = $amplitude
  let stop_at = 72u + $step * 12u + 12u - 20n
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
end
let level = 10 ^ (($low_db + $high_db) / 40) * 1e-3
set level = "$&level"
let pins = v(inp) - v(inn)
meas tran pin_max max pins from=136u to=143.9u
meas tran pin_min min pins from=136u to=143.9u
let pin_ratio = (pin_max - pin_min) / (2 * $amplitude)
set pin_ratio = "$&pin_ratio"

* ------------------------------------------------------------------------------
* Receive
* ------------------------------------------------------------------------------
alter vcdfast dc = 0
alter venvelope dc = 0
stop when time > 230u
resume
delete all
alter vhold dc = $high
stop when time > 244u
resume
delete all
alter vhold dc = 0

* envelope from the level found, in dB about it
let under = $level * 10 ^ (-1 / 20)
let over = $level * 10 ^ (0.5 / 20)
let bottom = $level * 10 ^ (-4 / 20)
let burst = 2 * $level
set under = "$&under"
set over = "$&over"
set bottom = "$&bottom"
set burst = "$&burst"
alter venvelope pwl = [ 0 0 244.01u 0 244.02u $under 264u $under 339u $over 564u $bottom 564.01u 0 600u 0 600.01u $burst 752u $burst 752.01u 0 1000u 0 ]
resume

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let half_supply = $high / 2
meas tran idle_max max v(cd) from=150u to=230u
let cd_idle = idle_max gt half_supply
meas tran spare_current avg i(vdetector) from=150u to=230u
meas tran copy_current avg i(vprobe) from=236u to=244u
let detector_own_na = -spare_current * 1e9
let copy_idle_na = copy_current * 1e9
let detector_na = detector_own_na + copy_idle_na

meas tran ramp_up when v(cd)=half_supply rise=1 from=244u to=564u
meas tran ramp_down when v(cd)=half_supply fall=1 from=244u to=564u
set ramp_up = "$&ramp_up"
set ramp_down = "$&ramp_down"
meas tran envelope_up find v(envelope) at=$ramp_up
meas tran envelope_down find v(envelope) at=$ramp_down
let hysteresis_db = 20 * log10(envelope_up / envelope_down)
let level_k4_mvpp = 2 * $level * $pin_ratio * 1000
let receive_k4_mvpp = 2 * envelope_up * $pin_ratio * 1000
let level_k4_lsb = $level * $pin_ratio / $lsb
let lsb_uv = $lsb * 1e6

meas tran detect_at when v(cd)=half_supply rise=1 from=600u to=752u
meas tran release_at when v(cd)=half_supply fall=1 from=752u to=1000u
let detect_us = (detect_at - 600u) * 1e6
let release_us = (release_at - 752u) * 1e6
let thr_code_k4 = $codes[1]
print thr_code_k4 lsb_uv level_k4_mvpp level_k4_lsb receive_k4_mvpp hysteresis_db
print detect_us release_us cd_idle detector_own_na copy_idle_na detector_na
.endc
.end
