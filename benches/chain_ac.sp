chain_ac: gain and bandwidth of the drawn chain, input nulled by a servo
* ==============================================================================
* chain_ac.sp  small-signal gain and bandwidth of the chain alone
* ==============================================================================
.include design/bias.spice

.param vcm_src={0.9 + 0}

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
Vsupply vdd  0 {vdd}
Ven     en   0 {vdd}
Viref   iref 0 {0.6 + 0}
Xbias vdd 0 en vbn vbp iref bias

* ------------------------------------------------------------------------------
* Differential source, 10 kOhm a side, nulled by a servo from the outputs
* ------------------------------------------------------------------------------
* The servo closes the loop for the operating point only. It is then opened and
* the input held at the null it found.
Vnull   hold 0    dc 0 ac 1
Eservo  diff hold outp outn -1
Bsourcep source_p 0 V = {vcm_src} + v(diff) / 2
Bsourcen source_n 0 V = {vcm_src} - v(diff) / 2
Rsourcep source_p inp 10k noisy=0
Rsourcen source_n inn 10k noisy=0

* ------------------------------------------------------------------------------
* Chain with the latch load and the RSSI output held
* ------------------------------------------------------------------------------
Xdut vdd 0 vbn inp inn s1p s1n outp outn rssi rssi_cd chain
Cloadp outp 0 10f
Cloadn outn 0 10f
Vrssi  rssi 0 {0.6 + 0}
Vcd    rssi_cd 0 {0.6 + 0}

.control
op
let null = v(diff)
alter eservo gain = 0
alter vnull dc = $&null
op
let residual_mv = 1000 * (v(outp) - v(outn))
print residual_mv

ac dec 40 1k 10meg
let gain = vdb(outp, outn) - vdb(inp, inn)
meas ac gain_db find gain at=125k
meas ac gain_low_db find gain at=1k
let corner = gain_low_db - 3
meas ac f3db_hz when gain=corner fall=last
let f3db_khz = f3db_hz / 1000
print gain_db f3db_khz
.endc
.end
