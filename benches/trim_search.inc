* ==============================================================================
* trim_search.inc  successive-approximation trim search by operating points
* ==============================================================================
* Mirrors the calibration logic: cal high, code 64, then each bit from 6 to 0
* is tried and cleared when the output is positive. cal is lowered at the end.

.control
op
let supply = v(vdd)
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
op
let code = 0
foreach bit 6 5 4 3 2 1 0
  let code = 2 * code + (v(trim$bit) gt $high / 2)
end
print code
.endc
