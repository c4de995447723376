* ==============================================================================
* trim_search.inc  successive-approximation trim search by operating points
* ==============================================================================
* Mirrors the calibration logic: cal high, code 64, then each bit from 6 to 0
* is tried and cleared when the output is positive. cal and half are lowered at
* the end.

.control
* The sources' own values give the supply and the code, so no operating point
* is run before the first trial or after the last.
let supply = @vsupply[dc]
set high = "$&supply"

foreach bit 6 5 4 3 2 1 0
  alter vtrim$bit dc = $high
  op
  let decision = v(outp) - v(outn)
  if decision gt 0
    alter vtrim$bit dc = 0
  end
end

alter vcal dc = 0
alter vhalf dc = 0
* written out, since ngspice would read $bit[dc] as an index of $bit
let half = $high / 2
let code = 64 * (@vtrim6[dc] gt half) + 32 * (@vtrim5[dc] gt half) + 16 * (@vtrim4[dc] gt half)
let code = code + 8 * (@vtrim3[dc] gt half) + 4 * (@vtrim2[dc] gt half) + 2 * (@vtrim1[dc] gt half)
let code = code + (@vtrim0[dc] gt half)
print code
.endc
