noise: input noise density and decision spread with the calibrated code
.include benches/core_fixture.inc
Vdiff diff 0 dc 0 ac 1
.include benches/trim_search.inc

.control
noise v(outp, outn) vdiff dec 40 1k 10meg
setplot noise1
let gain = onoise_spectrum / inoise_spectrum
meas noise density_v find inoise_spectrum at=125k
meas noise gain_125k find gain at=125k
let density_nv = density_v * 1e9
print density_nv
setplot noise2
let spread_uv = onoise_total / gain_125k * 1e6
print spread_uv
.endc
.end
