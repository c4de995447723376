cd: carrier detector threshold searches at k = 4 and 28 and the levels they give
* ==============================================================================
* cd.sp  detector threshold searches and detection levels
* ==============================================================================
.include benches/core_fixture.inc

* 125 kHz carrier, peak differential amplitude set by envelope
Bdiff     diff     0 V = v(envelope) * sin(2 * pi * 125k * time)
Venvelope envelope 0 dc 0

* detector node held at the level of Vprobe while hold is high
Shold     xdut.rssi_cd probe hold 0 hold_switch
Vprobe    probe    0 dc 0
Vhold     hold     0 dc 0
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

.include benches/trim_search.inc

.control
* The transient runs at reltol 1e-3, which halves its cost and moves no code
* or level here against 1e-4.
option reltol=1e-3

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* 0 to 60 us     threshold search at k = 4
* 60 to 140 us   threshold search at k = 28, after 20 us of recovery
* 140 to 224 us  code for k = 4, node held under the trip, five carrier steps
*                from 164 us, after the chain's recovery from the step
* 224 to 296 us  the same with the code for k = 28
set strobe_tail = ( 142u $high 142.001u 0 )
set search_bits = ( 2 5 )
set tran_stop = 296u
set tran_max = 250n
.endc

.include benches/cd_search.inc

.control
* input back to the pins, search mode kept, no reset
alter vcal dc = 0
meas tran trip find v(xdut.rssi_cd) at=132.4u
let hold_level = trip - 0.1
set levels_db = ( )
set pin_ratios = ( )
set level_code = $codes[1]
set level_hold = "$&hold_level"
set level_first = 164u
set level_low_db = -20
.endc

.include benches/cd_level.inc

.control
set level_code = $codes[2]
set level_first = 236u
set level_low_db = -2
.endc

.include benches/cd_level.inc

.control
resume
let thr_code_k4 = $codes[1]
let thr_code_k28 = $codes[2]
let level_k4_mvpp = 2 * 10 ^ ($levels_db[1] / 20) * $pin_ratios[1]
let level_k28_mvpp = 2 * 10 ^ ($levels_db[2] / 20) * $pin_ratios[2]
print thr_code_k4 thr_code_k28 level_k4_mvpp level_k28_mvpp
.endc
.end
