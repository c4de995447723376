model_dac: trim DAC output current at each bit, for the model
* ==============================================================================
* model_dac.sp  trim DAC bit weights for the chain model
* ==============================================================================
.include header.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Supply, bias and held outputs
* ------------------------------------------------------------------------------
Vsupply vdd  0 {vdd}
Ven     en   0 {vdd}
Xbias   vdd 0 en vbn vbp iref bias
Viref   iref 0 {0.6 + 0}
Voutp   outp 0 {vdd - 0.68}
Voutn   outn 0 {vdd - 0.68}

* ------------------------------------------------------------------------------
* DAC under test
* ------------------------------------------------------------------------------
Vcal    cal    0 0
Vtrim6  trim6  0 0
Vtrim5  trim5  0 0
Vtrim4  trim4  0 0
Vtrim3  trim3  0 0
Vtrim2  trim2  0 0
Vtrim1  trim1  0 0
Vtrim0  trim0  0 0
Xdac    vdd 0 vbn vbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal outp outn offset_dac

.control
op
let supply = v(vdd)
set high = "$&supply"

* The held sources take the DAC current, so the difference of i(voutn) and
* i(voutp) is the differential output current.
echo "case current" > dac.txt
op
let current = i(voutn) - i(voutp)
echo "none $&current" >> dac.txt

foreach bit 6 5 4 3 2 1 0
  alter vtrim$bit dc = $high
  op
  let current = i(voutn) - i(voutp)
  echo "bit$bit $&current" >> dac.txt
  alter vtrim$bit dc = 0
end

foreach bit 6 5 4 3 2 1 0
  alter vtrim$bit dc = $high
end
op
let current = i(voutn) - i(voutp)
echo "all $&current" >> dac.txt

* half cell, cal high at code 0
foreach bit 6 5 4 3 2 1 0
  alter vtrim$bit dc = 0
end
alter vcal dc = $high
op
let current = i(voutn) - i(voutp)
echo "cal $&current" >> dac.txt
.endc
.end
