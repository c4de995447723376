model_rssi: RSSI of the limiter core against amplitude, calibrated code
* ==============================================================================
* model_rssi.sp  transistor RSSI at a few amplitudes, for the model
* ==============================================================================
.include header.spice
.include cells.spice
.include benches/core_fixture.inc

Vdiff diff 0 dc 0 sin(0 0.5m 125k)

.include benches/trim_search.inc

.control
set calibrated = "$&code"
echo "code $calibrated" > rssi_code.txt
echo "amplitude_mvpp,rssi_na" > rssi_transistor.csv

* Two carrier periods settle the chain, four are averaged.
foreach amplitude 1 3 10 30 100 200
  let peak = $amplitude * 0.5e-3
  alter @vdiff[sin] = [ 0 $&peak 125k ]
  tran 50n 48u 0 50n
  meas tran rssi_avg avg i(vrssi) from=16u to=48u
  let rssi_na = rssi_avg * 1e9
  echo "$amplitude,$&rssi_na" >> rssi_transistor.csv
  destroy all
end
.endc
.end
