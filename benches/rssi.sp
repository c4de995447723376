rssi: RSSI over the PTAT unit current at 10 mVpp and 125 kHz
.include benches/core_fixture.inc
Vdiff diff 0 dc 0 sin(0 5m 125k)
.include benches/trim_search.inc

.control
tran 50n 104u 0 50n
meas tran rssi_na avg i(vrssi) from=40u to=104u
meas tran iref_na avg i(viref) from=40u to=104u
let ratio = rssi_na / iref_na
print ratio
.endc
.end
