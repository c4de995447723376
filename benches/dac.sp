dac: trim DAC steps at the major carries, outputs held
* ==============================================================================
* dac.sp  trim DAC carry steps, LSB and half cell
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, bias and held outputs
* ------------------------------------------------------------------------------
Vsupply vdd    0 {vdd}
Ven     en     0 {vdd}
Xbias   vdd 0 en vbn vbp iref bias
Viref   iref   0 {0.6 + 0}

* near the S1 output common mode. Bench bias reports the drain headroom with
* the real chain as load.
Voutp   outp   0 {vdd - 0.75}
Voutn   outn   0 {vdd - 0.75}

* ------------------------------------------------------------------------------
* DAC under test
* ------------------------------------------------------------------------------
Vcal    cal    0 {vdd}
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

* ------------------------------------------------------------------------------
* Output current at each code, cal high as during the search
* ------------------------------------------------------------------------------
* The held sources take the DAC current, so i(voutp) and i(voutn) are the
* currents into the outputs. Results are kept in shell variables, because each
* op starts a new plot.
foreach code 0 31 32 63 64 95 96 127
  let value = $code
  foreach bit 6 5 4 3 2 1 0
    let weight = 2 ^ $bit
    if floor(value / weight) % 2 eq 1
      alter vtrim$bit dc = $high
    else
      alter vtrim$bit dc = 0
    end
  end
  op
  let difference = i(voutp) - i(voutn)
  set difference$code = "$&difference"
  let mean = (i(voutp) + i(voutn)) / 2
  set mean$code = "$&mean"
end

* half cell moved to outp at code 64
foreach bit 5 4 3 2 1 0
  alter vtrim$bit dc = 0
end
alter vtrim6 dc = $high
alter vcal dc = 0
op
let half_low = i(voutp) - i(voutn)

* ------------------------------------------------------------------------------
* Steps in mean LSB
* ------------------------------------------------------------------------------
* A carry step below zero is an overlap, which the search crosses with the
* lower bits. A step above one LSB leaves a gap that no code reaches.
let lsb = ($difference127 - $difference0) / 127
let step31_lsb = ($difference32 - $difference31) / lsb
let step63_lsb = ($difference64 - $difference63) / lsb
let step95_lsb = ($difference96 - $difference95) / lsb
let overlap_lsb = -step31_lsb
if -step63_lsb lt overlap_lsb
  let overlap_lsb = -step63_lsb
end
if -step95_lsb lt overlap_lsb
  let overlap_lsb = -step95_lsb
end

* 115 units move from outn to outp between codes 0 and 127
let lsb_na = lsb * 1e9
let unit = ($difference127 - $difference0) / 230
let unit_na = unit * 1e9
let half_lsb = (half_low - $difference64) / 2 / unit
let mid_na = $mean64 * 1e9
print step31_lsb step63_lsb step95_lsb overlap_lsb lsb_na unit_na half_lsb mid_na
.endc
.end
