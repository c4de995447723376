range: untrimmed offset and trim DAC reach
.include benches/core_fixture.inc
Vdiff diff 0 dc 0

.control
op
let supply = v(vdd)
set high = "$&supply"
alter vcal dc = 0

* input null at codes 0, 64 and 127, by bisection
foreach pattern 0 64 127
  let value = $pattern
  foreach bit 6 5 4 3 2 1 0
    let weight = 2 ^ $bit
    if floor(value / weight) % 2 eq 1
      alter vtrim$bit dc = $high
    else
      alter vtrim$bit dc = 0
    end
  end
  set lower = -0.04
  set upper = 0.04
  repeat 14
    let middle = ($lower + $upper) / 2
    set trial = "$&middle"
    alter vdiff dc = $trial
    op
    let output = v(outp) - v(outn)
    if output gt 0
      set upper = $trial
    else
      set lower = $trial
    end
  end
  let null = ($lower + $upper) / 2
  set null$pattern = "$&null"
end

* reach on the side that the offset needs
let null_low = $null0
let null_mid = $null64
let null_high = $null127
let lsb = abs(null_low - null_high) / 127
let offset_mv = -null_mid * 1000
if null_mid gt 0
  let reach = null_mid - null_high
else
  let reach = null_low - null_mid
end
let cover = reach / (abs(null_mid) + lsb / 2)
let lsb_mv = lsb * 1000
let reach_low_mv = (null_low - null_mid) * 1000
let reach_high_mv = (null_mid - null_high) * 1000
print offset_mv cover lsb_mv reach_low_mv reach_high_mv
.endc
.end
