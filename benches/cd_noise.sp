cd_noise: carrier detector idle at k = 4 with the chain's noise on the input
* ==============================================================================
* cd_noise.sp  rectified chain noise against the k = 4 threshold
* ==============================================================================
* The noise figures are an estimate from a transient with a seeded source at
* the input, sized from the input-referred density that .noise gives at
* 125 kHz, not from .noise itself. At the null the two halves of a rectifier
* cancel to first order, so .noise shows none of the rectified noise.
.include benches/core_fixture.inc

* 125 kHz carrier and noise at the source, Vdensity as the .noise input
Vdensity  diff         source_diff dc 0 ac 1
Bdiff     source_diff  0 V = v(envelope) * sin(2 * pi * 125k * time) + v(noise) * v(noise_gain)
Venvelope envelope     0 dc 0
Vnoise_gain noise_gain 0 dc 0

* Unit gaussian values held for 0.5 us and smoothed at 1 MHz, so the
* density is flat to well past the chain's 230 kHz. The seed is the run's.
Vrandom   noise_random 0 dc 0 trrandom(2 0.5u 0 1 0)
Rsmooth   noise_random noise 1meg noisy=0
Csmooth   noise        0     0.16p

* detector node held at the level of Vprobe while hold is high
Shold     xdut.rssi_cd probe hold 0 hold_switch
Vprobe    probe    0 dc 0
Vhold     hold     0 dc 0
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

.include benches/trim_search.inc

.control
* ------------------------------------------------------------------------------
* Noise source
* ------------------------------------------------------------------------------
* input-referred density at 125 kHz, found code, cal low as trim_search leaves
noise v(outp, outn) vdensity lin 1 125k 125k
let density = mean(inoise_spectrum)
let density_nv = density * 1e9
set density_nv = "$&density_nv"
let sigma = density / sqrt(2 * 0.5u)
set sigma = "$&sigma"

option reltol=1e-3

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* 0 to 60 us     threshold search at k = 4, no noise
* 60 to 104 us   receive, node held 0.1 V under the trip, mean over 84 to 104
* 104 to 414 us  noise on, forty 7.5 us windows from 114 us
* 414 to 614 us  node free, idle check with noise from 424 us
set strobe_tail = ( 62u $high 62.001u 0 )
set search_bits = ( 2 )
set tran_stop = 614u
set tran_max = 250n
.endc

.include benches/cd_search.inc

.control
meas tran trip find v(xdut.rssi_cd) at=52.4u
alter vcal dc = 0
alter vcdfast dc = 0
let code = $codes[1]
foreach bit 5 4 3 2 1 0
  let weight = 2 ^ $bit
  if floor(code / weight) % 2 eq 1
    alter vthr$bit dc = $high
  else
    alter vthr$bit dc = 0
  end
end
let hold_level = trip - 0.1
set hold_level = "$&hold_level"
alter vprobe dc = $hold_level
alter vhold dc = $high

* quiet idle, then noise
stop when time > 104u
resume
delete all
meas tran quiet avg i(vprobe) from=84u to=104u
set quiet = "$&quiet"
alter vnoise_gain dc = $sigma
stop when time > 414u
resume
delete all
alter vhold dc = 0
resume

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Vprobe takes the copy less the threshold, so its mean is the margin with
* its sign turned, and its spread over 7.5 us windows is what a search trial
* integrates.
let sum = 0
let squares = 0
let window = 0
while window lt 40
  let from = 114u + window * 7.5u
  let to = from + 7.5u
  set from = "$&from"
  set to = "$&to"
  meas tran window_mean avg i(vprobe) from=$from to=$to
  let sum = sum + window_mean
  let squares = squares + window_mean ^ 2
  let window = window + 1
end
let mean = sum / 40
let noise_sigma_na = sqrt((squares - 40 * mean ^ 2) / 39) * 1e9
let noise_lift_na = (mean - $quiet) * 1e9
let margin_na = -mean * 1e9
let noise_margin_sigma = margin_na / noise_sigma_na
let half_supply = $high / 2
meas tran idle_max max v(cd) from=424u to=614u
let noise_cd_idle = idle_max gt half_supply
let thr_code_k4 = $codes[1]
let density_nv = $density_nv
print density_nv thr_code_k4 margin_na noise_lift_na noise_sigma_na noise_margin_sigma noise_cd_idle
.endc
.end
