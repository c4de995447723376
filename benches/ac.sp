ac: gain and bandwidth of the limiter core with the calibrated code
.include benches/core_fixture.inc

* input source with the null servo
Vdiff  diff  servo dc 0 ac 1
Eservo servo 0     outn outp 0

.include benches/trim_search.inc

.control
set calibrated = "$&code"

* calibrated code, no added input
* The sweep ends at 2 MHz, well past the last -3 dB crossing at any corner, on
* the same 40 points a decade from 1 kHz.
ac dec 40 1k 2meg
let gain = vdb(outp, outn) - vdb(inp, inn)
meas ac gain_db find gain at=125k
meas ac gain_low_db find gain at=1k
let corner = gain_low_db - 3
meas ac f3db_hz when gain=corner fall=last
let f3db_khz = f3db_hz / 1000
print gain_db f3db_khz
set wr_singlescale
set wr_vecnames
wrdata gain.dat gain

* nulls at the neighbouring codes, then at the calibrated code
* At either end of the range the one neighbour inside stands for both.
let below = $calibrated - 1
let above = $calibrated + 1
if below lt 0
  let below = above
end
if above gt 127
  let above = below
end
set below = "$&below"
set above = "$&above"
set nulls = ( )
alter eservo gain = 10
foreach pattern $below $above $calibrated
  let value = $pattern
  foreach bit 6 5 4 3 2 1 0
    let weight = 2 ^ $bit
    if floor(value / weight) % 2 eq 1
      alter vtrim$bit dc = $high
    else
      alter vtrim$bit dc = 0
    end
  end
  op
  * a servo that saturates finds no null, and the run must fail
  if abs(v(outp) - v(outn)) gt 0.05
    echo "Error: the input servo found no null"
    quit 1
  end
  let null = v(diff)
  set nulls = ( $nulls "$&null" )
end
alter eservo gain = 0

* calibrated code with the input at its null
alter vdiff dc = $nulls[3]
ac dec 40 1k 2meg
let gain = vdb(outp, outn) - vdb(inp, inn)
wrdata gain_nulled.dat gain
alter vdiff dc = 0

let null = $nulls[3]
let lsb = (abs($nulls[1] - null) + abs($nulls[2] - null)) / 2
let null_mv = null * 1000
let lsb_mv = lsb * 1000
print null_mv lsb_mv

* calibrated code with the input held off the null
let lsb_plus = null + 0.75 * lsb
let lsb_minus = null - 0.75 * lsb
let res_plus = null + 0.25e-3
let res_minus = null - 0.25e-3
set levels = ( "$&lsb_plus" "$&lsb_minus" "$&res_plus" "$&res_minus" )
set cases = ( lsbp lsbn resp resn )
foreach slot 1 2 3 4
  alter vdiff dc = $levels[$slot]
  ac dec 40 1k 2meg
  let gain = vdb(outp, outn) - vdb(inp, inn)
  meas ac gain_held_db find gain at=125k
  meas ac gain_held_low_db find gain at=1k
  let corner = gain_held_low_db - 3
  meas ac f3db_held_hz when gain=corner fall=last
  let f3db_held_khz = f3db_held_hz / 1000
  echo "gain_$cases[$slot]_db = $&gain_held_db"
  echo "f3db_$cases[$slot]_khz = $&f3db_held_khz"
end
alter vdiff dc = 0
.endc
.end
