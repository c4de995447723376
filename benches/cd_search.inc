* ==============================================================================
* cd_search.inc  detector threshold searches in one transient
* ==============================================================================
* Follows trim_search.inc. The deck sets search_bits (trim bits to flip, 2 for
* k = 4, 5 for k = 28), strobe_tail (strobe points after the searches),
* tran_stop and tran_max. The transient is left stopped at the end of the
* last trial with its step bit restored and cal and cdfast high, the codes in
* $codes and the end time in $search_end.

.control
* trim levels as found, bit 0 first
set kept = ( )
let level = @vtrim0[dc]
set kept = ( $kept "$&level" )
let level = @vtrim1[dc]
set kept = ( $kept "$&level" )
let level = @vtrim2[dc]
set kept = ( $kept "$&level" )
let level = @vtrim3[dc]
set kept = ( $kept "$&level" )
let level = @vtrim4[dc]
set kept = ( $kept "$&level" )
let level = @vtrim5[dc]
set kept = ( $kept "$&level" )
let level = @vtrim6[dc]
set kept = ( $kept "$&level" )

* ------------------------------------------------------------------------------
* Strobe schedule
* ------------------------------------------------------------------------------
* Six trials of 2.5 us reset and 7.5 us integration a search. A search after
* the first starts with 20 us more reset, for the chain to recover from the
* step's move.
set points = ( 0 $high )
set first = 0
foreach trim_bit $search_bits
  let trial = 0
  while trial lt 6
    let start = $first + trial * 10u + (trial gt 0) * 20u * ($first gt 0)
    let fall = start + 2.5u + 20u * ($first gt 0) * (trial eq 0)
    let fall_end = fall + 1n
    let rise = $first + (trial + 1) * 10u + 20u * ($first gt 0)
    let rise_end = rise + 1n
    set points = ( $points $&fall $high $&fall_end 0 $&rise 0 $&rise_end $high )
    let trial = trial + 1
  end
  let first = rise
  set first = "$&first"
end
set search_end = $first
alter vstrobe pwl = [ $points $strobe_tail ]

* ------------------------------------------------------------------------------
* Searches
* ------------------------------------------------------------------------------
* input shorted, half cell in its receive position, search mode
alter vcal dc = $high
alter vcdfast dc = $high
set codes = ( )
set running = 0
set first = 0
foreach trim_bit $search_bits
  let slot = $trim_bit + 1
  set slot = "$&slot"
  let flipped = $high - $kept[$slot]
  set flipped = "$&flipped"
  alter vtrim$trim_bit dc = $flipped
  alter vthr5 dc = $high
  alter vthr4 dc = 0
  alter vthr3 dc = 0
  alter vthr2 dc = 0
  alter vthr1 dc = 0
  alter vthr0 dc = 0

  set code = 32
  foreach bit 5 4 3 2 1 0
    let stop_at = $first + (6 - $bit) * 10u + 20u * ($first gt 0) - 20n
    set stop_at = "$&stop_at"
    stop when time > $stop_at
    if $running eq 0
      tran 100n $tran_stop 0 $tran_max
      set running = 1
    else
      resume
    end
    delete all

    * the trial bit is kept when cd reads high, copy above threshold
    let last = length(time) - 1
    let weight = 2 ^ $bit
    let next_code = $code
    if v(cd)[last] lt $high / 2
      let next_code = $code - weight
      alter vthr$bit dc = 0
    end
    if $bit gt 0
      let next_code = next_code + weight / 2
      let lower = $bit - 1
      set lower = "$&lower"
      alter vthr$lower dc = $high
    end
    set code = "$&next_code"
  end
  set codes = ( $codes $code )
  alter vtrim$trim_bit dc = $kept[$slot]
  let first = $first + 60u + 20u * ($first gt 0)
  set first = "$&first"
end
.endc
