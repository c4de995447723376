recovery: chain output recovery after the search takes a trial bit back
.include design/limiter_core.spice

.param vcm_src={0.9 + 0}
.param t_switch=1u

* supply and enable
Vsupply vdd 0 {vdd}
Ven     en  0 {vdd}

* differential source with the null servo, 10 kOhm a side
Vdiff    diff     servo dc 0
Eservo   servo    0     outn outp 10
Bsourcep source_p 0 V = {vcm_src} + v(diff) / 2
Bsourcen source_n 0 V = {vcm_src} - v(diff) / 2
Rsourcep source_p inp 10k noisy=0
Rsourcen source_n inn 10k noisy=0

* calibration controls, cal and half low
Vcal    cal    0 0
Vhalf   half   0 0
Vstrobe strobe 0 0

* detector controls, threshold code 32
Vcdfast cdfast 0 0
Vthr5   thr5   0 {vdd}
Vthr4   thr4   0 0
Vthr3   thr3   0 0
Vthr2   thr2   0 0
Vthr1   thr1   0 0
Vthr0   thr0   0 0

* trim levels, code 34 for the null
Vtrim6  level6 0 0
Vtrim5  level5 0 {vdd}
Vtrim4  level4 0 0
Vtrim3  level3 0 0
Vtrim2  level2 0 0
Vtrim1  level1 0 {vdd}
Vtrim0  level0 0 0

* bit 6 falls and bit 5 rises at t_switch
Vedge6  drive6 level6 PULSE(0 {0 - vdd} {t_switch} 1n 1n 1 2)
Vedge5  drive5 level5 PULSE(0 {vdd}     {t_switch} 1n 1n 1 2)

* trim drivers and wires
Rtrim6  drive6 trim6 1k
Rtrim5  drive5 trim5 1k
Rtrim4  level4 trim4 1k
Rtrim3  level3 trim3 1k
Rtrim2  level2 trim2 1k
Rtrim1  level1 trim1 1k
Rtrim0  level0 trim0 1k
Ctrim6  trim6  0     10f
Ctrim5  trim5  0     10f
Ctrim4  trim4  0     10f
Ctrim3  trim3  0     10f
Ctrim2  trim2  0     10f
Ctrim1  trim1  0     10f
Ctrim0  trim0  0     10f

* held loads
Vrssi rssi 0 {0.6 + 0}
Viref iref 0 {0.6 + 0}

Xdut vdd 0 en inp inn cal half trim6 trim5 trim4 trim3 trim2 trim1 trim0 strobe comp outp outn rssi iref
+ thr5 thr4 thr3 thr2 thr1 thr0 cdfast cd limiter_core
Ccd  cd 0 5f

.control
* offset at the pins equal to the null at code 34
op
* a servo that saturates finds no null, and the run must fail
if abs(v(outp) - v(outn)) gt 0.05
  echo "Error: the input servo found no null"
  quit 1
end
let supply = v(vdd)
set high = "$&supply"
let null = v(diff)
set null = "$&null"
alter eservo gain = 0
alter vdiff dc = $null

* code 64 settled, then code 32 from t_switch
alter vtrim6 dc = $high
alter vtrim5 dc = 0
alter vtrim1 dc = 0
tran 20n 31u 0 20n

let vout = v(outp) - v(outn)
let last = length(vout) - 1
let final_v = vout[last]
let final_mv = final_v * 1000
let window = time[last]
let threshold = $high / 2
meas tran switched when v(trim5)=threshold rise=1

* The output must end on the side opposite to code 64, three times the
* estimated 8 mV offset sigma of the latch away from zero. Short of that at the
* end of the window, the recovery is reported as twice the window so that the
* row fails.
let recovered = abs(final_v) ge 0.025
if final_v * vout[0] gt 0
  let recovered = 0
end
if recovered
  let margin = vout * final_v / abs(final_v)
  meas tran settled when margin=0.025 cross=last
  let recovery_us = (settled - switched) * 1e6
else
  let recovery_us = 2 * (window - switched) * 1e6
end
let null_mv = $null * 1000
print null_mv recovery_us final_mv
.endc
.end
