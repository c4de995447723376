model_chain: stage transfers, DAC unit and AC of the limiter core, for the model
* ==============================================================================
* model_chain.sp  limiter core block runs for the chain model
* ==============================================================================
.include header.spice
.include cells.spice
.include benches/core_fixture.inc

* input source with the null servo
Vdiff  diff  servo dc 0 ac 1
Eservo servo 0     outn outp 0

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set high = "$&supply"
alter vcal dc = 0

* ------------------------------------------------------------------------------
* Nulls at codes 32, 96 and 64
* ------------------------------------------------------------------------------
* The nulls at 32 and 96 give the input-referred volts of one DAC unit, which
* the DAC run turns into per-bit weights. The null at 64 centres the sweeps
* below, and the sum node's drop there holds the rectifier run. A servo that saturates finds no null, and
* the run must fail.
set nulls = ( )
foreach pattern 32 96 64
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
  if abs(v(outp) - v(outn)) gt 0.05
    echo "Error: the input servo found no null"
    quit 1
  end
  let null = v(diff)
  set nulls = ( $nulls "$&null" )
  let drop = v(vdd) - v(xdut.xchain.sum)
  set sum_drop = "$&drop"
end
alter eservo gain = 0
echo "null32 $nulls[1]" > nulls.txt
echo "null96 $nulls[2]" >> nulls.txt
echo "null64 $nulls[3]" >> nulls.txt
echo "sum_drop $sum_drop" >> nulls.txt

* ------------------------------------------------------------------------------
* Stage transfers at code 64, wide and near the null
* ------------------------------------------------------------------------------
let center = $nulls[3]
let low = center - 1m
let high_end = center + 1m
set near_low = "$&low"
set near_high = "$&high_end"
dc vdiff -80m 80m 0.2m
wrdata wide.dat v(xdut.chain_inp,xdut.chain_inn) v(xdut.s1p,xdut.s1n) v(xdut.xchain.s2p,xdut.xchain.s2n) v(xdut.xchain.s3p,xdut.xchain.s3n) v(xdut.xchain.s4p,xdut.xchain.s4n) v(xdut.xchain.s5p,xdut.xchain.s5n) v(outp,outn) i(vrssi)
dc vdiff $near_low $near_high 2u
wrdata near.dat v(xdut.chain_inp,xdut.chain_inn) v(xdut.s1p,xdut.s1n) v(xdut.xchain.s2p,xdut.xchain.s2n) v(xdut.xchain.s3p,xdut.xchain.s3n) v(xdut.xchain.s4p,xdut.xchain.s4n) v(xdut.xchain.s5p,xdut.xchain.s5n) v(outp,outn) i(vrssi)

* ------------------------------------------------------------------------------
* Stage responses at the null
* ------------------------------------------------------------------------------
alter vdiff dc = $nulls[3]
ac dec 10 1k 10meg
let a0 = mag(v(xdut.chain_inp) - v(xdut.chain_inn))
let a1 = mag(v(xdut.s1p) - v(xdut.s1n))
let a2 = mag(v(xdut.xchain.s2p) - v(xdut.xchain.s2n))
let a3 = mag(v(xdut.xchain.s3p) - v(xdut.xchain.s3n))
let a4 = mag(v(xdut.xchain.s4p) - v(xdut.xchain.s4n))
let a5 = mag(v(xdut.xchain.s5p) - v(xdut.xchain.s5n))
let a6 = mag(v(outp) - v(outn))
wrdata response.dat a0 a1 a2 a3 a4 a5 a6

.endc
.end
