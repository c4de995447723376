stages: gain of each stage of the nulled chain at code 64, and the last
* stage's input swing with the chain input at the null plus 0.75 LSB
.include benches/core_fixture.inc

* input source with the null servo
Vdiff  diff  servo dc 0 ac 1
Eservo servo 0     outn outp 0

.control
alter vcal dc = 0

* input null by the servo, then held with the servo off
alter eservo gain = 10
op
* a servo that saturates finds no null, and the run must fail
if abs(v(outp) - v(outn)) gt 0.05
  echo "Error: the input servo found no null"
  quit 1
end
let null = v(diff)
set null = "$&null"
let s6_null = v(xdut.xchain.s5p) - v(xdut.xchain.s5n)
set s6_null = "$&s6_null"

* nulls at codes 0 and 127 give the mean LSB at the input
let supply = v(vdd)
set high = "$&supply"
set nulls = ( )
foreach pattern 0 127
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
  if abs(v(outp) - v(outn)) gt 0.05
    echo "Error: the input servo found no null"
    quit 1
  end
  let side = v(diff)
  set nulls = ( $nulls "$&side" )
end
alter vtrim6 dc = $high
foreach bit 5 4 3 2 1 0
  alter vtrim$bit dc = 0
end
alter eservo gain = 0
let lsb = abs($nulls[2] - $nulls[1]) / 127
let null_mv = $null * 1000
let lsb_mv = lsb * 1000
echo "null_mv = $&null_mv"
echo "lsb_mv = $&lsb_mv"

* the last stage's input swing from its null and its gain with the chain
* input at the null plus 0.75 LSB
let lsb_plus = $null + 0.75 * lsb
set lsb_plus = "$&lsb_plus"
alter vdiff dc = $lsb_plus
op
let s6_swing_lsbp_mv = (v(xdut.xchain.s5p) - v(xdut.xchain.s5n) - $s6_null) * 1000
let out_lsbp_mv = (v(outp) - v(outn)) * 1000
echo "s6_swing_lsbp_mv = $&s6_swing_lsbp_mv"
echo "out_lsbp_mv = $&out_lsbp_mv"
ac dec 10 100 10k
let g6_held = vdb(outp, outn) - vdb(xdut.xchain.s5p, xdut.xchain.s5n)
meas ac s6_lsbp_db find g6_held at=1k

alter vdiff dc = $null

* stage gains at 1 kHz
ac dec 20 1k 10meg
let g1 = vdb(xdut.s1p, xdut.s1n) - vdb(xdut.chain_inp, xdut.chain_inn)
let g2 = vdb(xdut.xchain.s2p, xdut.xchain.s2n) - vdb(xdut.s1p, xdut.s1n)
let g3 = vdb(xdut.xchain.s3p, xdut.xchain.s3n) - vdb(xdut.xchain.s2p, xdut.xchain.s2n)
let g4 = vdb(xdut.xchain.s4p, xdut.xchain.s4n) - vdb(xdut.xchain.s3p, xdut.xchain.s3n)
let g5 = vdb(xdut.xchain.s5p, xdut.xchain.s5n) - vdb(xdut.xchain.s4p, xdut.xchain.s4n)
let g6 = vdb(outp, outn) - vdb(xdut.xchain.s5p, xdut.xchain.s5n)
let gain = vdb(outp, outn) - vdb(inp, inn)
meas ac s1_db find g1 at=1k
meas ac s2_db find g2 at=1k
meas ac s3_db find g3 at=1k
meas ac s4_db find g4 at=1k
meas ac s5_db find g5 at=1k
meas ac s6_db find g6 at=1k
meas ac nulled_db find gain at=1k
let corner = nulled_db - 3
meas ac nulled_f3db_hz when gain=corner fall=last
let nulled_f3db_khz = nulled_f3db_hz / 1000
print nulled_f3db_khz
.endc
.end
