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
* Detector supply current and node hold
* ------------------------------------------------------------------------------
* A second detector on its own supply, on the core's bias rails and controls,
* with nothing on its copy input, gives the detector's own current at idle.
* The switch holds the core's detector node at the level of Vprobe, whose
* current is then the copy less the threshold.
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
* 60 to 144 us   receive, node held 0.1 V under the comparator's trip (cd low),
*                five carrier steps from 84 us
* 144 to 216 us  the same with the node held 0.1 V over the trip (cd high)
* 216 to 316 us  node free, no carrier, idle check from 236 us
* 316 to 328 us  node held at vss, the copy alone into Vprobe
* 336 to 488 us  carrier at twice the detection level, then off to 736 us
set strobe_tail = ( 62u $high 62.001u 0 )
set search_bits = ( 2 )
set tran_stop = 736u
set tran_max = 250n
.endc

.include benches/cd_search.inc

.control
* ------------------------------------------------------------------------------
* Static detection and release levels
* ------------------------------------------------------------------------------
* A ramp slow enough to cross the trip within 0.1 dB would take tens of
* milliseconds, because the node needs about 0.2 pC from idle to the trip.
* The levels are therefore taken with the node held on either side of the
* trip, where cd and the hysteresis units take the state that they have as
* the node crosses it.
meas tran trip find v(xdut.rssi_cd) at=52.4u
alter vcal dc = 0
alter vcdfast dc = 0
set trip_level = "$&trip"
let hold_level = trip - 0.1
set levels_db = ( )
set pin_ratios = ( )
set level_code = $codes[1]
set level_hold = "$&hold_level"
set level_first = 84u
set level_low_db = -20
.endc

.include benches/cd_level.inc

.control
let hold_level = $trip_level + 0.1
set level_hold = "$&hold_level"
set level_first = 156u
.endc

.include benches/cd_level.inc

.control
* ------------------------------------------------------------------------------
* Receive
* ------------------------------------------------------------------------------
alter venvelope dc = 0
stop when time > 316u
resume
delete all
alter vprobe dc = 0
alter vhold dc = $high
stop when time > 328u
resume
delete all
alter vhold dc = 0

let detect = 10 ^ ($levels_db[1] / 20) * 1e-3
let burst = 2 * detect
set burst = "$&burst"
alter venvelope pwl = [ 0 0 336u 0 336.01u $burst 488u $burst 488.01u 0 736u 0 ]
resume

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let half_supply = $high / 2
meas tran idle_max max v(cd) from=236u to=316u
let cd_idle = idle_max gt half_supply
meas tran spare_current avg i(vdetector) from=236u to=316u
meas tran copy_current avg i(vprobe) from=320u to=328u
let detector_own_na = -spare_current * 1e9
let copy_idle_na = copy_current * 1e9
let detector_na = detector_own_na + copy_idle_na

let hysteresis_db = $levels_db[1] - $levels_db[2]
let detect_k4_mvpp = 2 * detect * $pin_ratios[1] * 1000
let level_k4_lsb = detect * $pin_ratios[1] / $lsb
let lsb_uv = $lsb * 1e6
let trip_v = $trip_level

meas tran detect_at when v(cd)=half_supply rise=1 from=336u to=488u
meas tran release_at when v(cd)=half_supply fall=1 from=488u to=736u
let detect_us = (detect_at - 336u) * 1e6
let release_us = (release_at - 488u) * 1e6
let thr_code_k4 = $codes[1]
print thr_code_k4 lsb_uv trip_v detect_k4_mvpp level_k4_lsb hysteresis_db
print detect_us release_us cd_idle detector_own_na copy_idle_na detector_na
.endc
.end
