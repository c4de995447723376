* ==============================================================================
* cd_level.inc  detector level with the node held beside the trip
* ==============================================================================
* Follows a stopped transient in a deck with Shold, Vprobe, Vhold and the
* carrier envelope. The deck sets level_code, level_hold (the node level),
* level_first (start of the first 12 us step) and level_low_db (the lower end
* of a 20 dB bracket, dB over 1 mV peak). Appends the level in dB over 1 mV
* peak to $levels_db and the pins' amplitude over the source's to $pin_ratios.
*
* The held node takes the copy less the threshold at the comparator's input
* level, so Vprobe's mean over a carrier period changes sign where cd would
* rise (node held under the trip) or fall (over it). A search-mode decision
* with a carrier depends on the ripple's phase at the end of reset, by
* +0.6 dB to -0.5 dB at ss_cold over 8 us.

.control
let code = $level_code
foreach bit 5 4 3 2 1 0
  let weight = 2 ^ $bit
  if floor(code / weight) % 2 eq 1
    alter vthr$bit dc = $high
  else
    alter vthr$bit dc = 0
  end
end
alter vprobe dc = $level_hold
alter vhold dc = $high

* five bisection steps, 4 us to settle and one carrier period of mean
set low_db = $level_low_db
let bound = $level_low_db + 20
set high_db = "$&bound"
set above_found = 0
set under_found = 0
foreach step 0 1 2 3 4
  let start = $level_first + $step * 12u
  if $step eq 0
    let stop_at = start - 20n
    set stop_at = "$&stop_at"
    stop when time > $stop_at
    resume
    delete all
  end
  let middle = ($low_db + $high_db) / 2
  set middle = "$&middle"
  let amplitude = 10 ^ ($middle / 20) * 1e-3
  set amplitude = "$&amplitude"
  alter venvelope dc = $amplitude
  let window = start + 4u
  set window_from = "$&window"
  let stop_at = start + 12u - 20n
  set stop_at = "$&stop_at"
  stop when time > $stop_at
  resume
  delete all
  meas tran net avg i(vprobe) from=$window_from to=$stop_at
  echo "level step at $middle dB, mean node current $&net A"
  if net gt 0
    set high_db = $middle
    set above_db = $middle
    set above_na = "$&net"
    set above_found = 1
  else
    set low_db = $middle
    set under_db = $middle
    set under_na = "$&net"
    set under_found = 1
  end
end

* linear in dB between the nearest steps either side
if $above_found eq 0
  echo "Error: no level step over the threshold"
  quit 1
end
if $under_found eq 0
  echo "Error: no level step under the threshold"
  quit 1
end
let crossing = $under_db - $under_na * ($above_db - $under_db) / ($above_na - $under_na)
set levels_db = ( $levels_db "$&crossing" )

let pins = v(inp) - v(inn)
meas tran pin_max max pins from=$window_from to=$stop_at
meas tran pin_min min pins from=$window_from to=$stop_at
let pin_ratio = (pin_max - pin_min) / (2 * $amplitude)
set pin_ratios = ( $pin_ratios "$&pin_ratio" )
alter vhold dc = 0
.endc
