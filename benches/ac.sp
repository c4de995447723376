ac: gain and bandwidth of the limiter core with the calibrated code
.include benches/core_fixture.inc
Vdiff diff 0 dc 0 ac 1
.include benches/trim_search.inc

.control
* calibrated code
ac dec 40 1k 10meg
let gain = vdb(outp, outn) - vdb(inp, inn)
meas ac gain_db find gain at=125k
meas ac gain_low_db find gain at=1k
let corner = gain_low_db - 3
meas ac f3db_hz when gain=corner fall=last
let f3db_khz = f3db_hz / 1000
print gain_db f3db_khz

* gain at codes 0, 64 and 127, each nulled at the input first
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
  alter vdiff dc = $&null
  ac dec 40 1k 10meg
  let gain = vdb(outp, outn) - vdb(inp, inn)
  meas ac gain_code_db find gain at=125k
  echo "gain_db_code$pattern = $&gain_code_db"
  alter vdiff dc = 0
end
.endc
.end
