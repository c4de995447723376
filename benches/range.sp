range: untrimmed offset, trim DAC reach and carries
.include benches/core_fixture.inc

* input source with the null servo
Vdiff  diff  servo dc 0
Eservo servo 0     outn outp 0

.control
let supply = @vsupply[dc]
set high = "$&supply"
alter vcal dc = 0

* input null at each code
* The servo feeds outp - outn back into the input with a gain of 10, so one
* operating point settles on the null to well under a microvolt.
alter eservo gain = 10
foreach pattern 0 31 32 63 64 95 96 127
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
  set null$pattern = "$&null"
end
alter eservo gain = 0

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
let reach_mv = reach * 1000
let lsb_mv = lsb * 1000
let reach_low_mv = (null_low - null_mid) * 1000
let reach_high_mv = (null_mid - null_high) * 1000
print offset_mv cover reach_mv lsb_mv reach_low_mv reach_high_mv

* steps across the carries, along the direction of the code
let direction = (null_high - null_low) / abs(null_high - null_low)
let step31_lsb = direction * ($null32 - $null31) / lsb
let step63_lsb = direction * ($null64 - $null63) / lsb
let step95_lsb = direction * ($null96 - $null95) / lsb
let widest = step31_lsb
if step63_lsb gt widest
  let widest = step63_lsb
end
if step95_lsb gt widest
  let widest = step95_lsb
end

* An offset inside a carry step is left with up to the step less the half
* LSB that the half cell adds back. A carry narrower than one LSB still leaves
* the half LSB on its near side, so the figure never falls below that.
if widest lt 1
  let widest = 1
end
let carry_residual_mv = (widest - 0.5) * lsb_mv
print step31_lsb step63_lsb step95_lsb carry_residual_mv
.endc
.end
