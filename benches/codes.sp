codes: gain at codes 0, 64 and 127 with the input nulled
.include benches/core_fixture.inc

* input source with the null servo
Vdiff  diff  servo dc 0 ac 1
Eservo servo 0     outn outp 0

.control
op
let supply = v(vdd)
set high = "$&supply"
alter vcal dc = 0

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
  alter eservo gain = 10
  op
  * a servo that saturates finds no null, and the run must fail
  if abs(v(outp) - v(outn)) gt 0.05
    echo "Error: the input servo found no null"
    quit 1
  end
  let null = v(diff)
  set null = "$&null"
  alter eservo gain = 0
  alter vdiff dc = $null
  ac dec 40 1k 10meg
  let gain = vdb(outp, outn) - vdb(inp, inn)
  meas ac gain_code_db find gain at=125k
  echo "gain_db_code$pattern = $&gain_code_db"
  alter vdiff dc = 0
end
.endc
.end
