noise: input noise density and decision spread with the calibrated code
.include benches/core_fixture.inc
Vdiff diff 0 dc 0 ac 1
.include benches/trim_search.inc

.control
* Starting at 125 Hz with 40 points a decade puts 125 kHz at index 120.
noise v(outp, outn) vdiff dec 40 125 12.5meg
set total = "$&onoise_total"
setplot previous
let carrier_khz = frequency[120] / 1000
let density_nv = inoise_spectrum[120] * 1e9
let gain_125k = onoise_spectrum[120] / inoise_spectrum[120]
let spread_uv = $total / gain_125k * 1e6
print carrier_khz density_nv spread_uv
.endc
.end
