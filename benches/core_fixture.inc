* ==============================================================================
* core_fixture.inc  limiter_core with source, held loads and trim
* ==============================================================================
.include design/limiter_core.spice

.param vcm_src={0.9 + 0}

* supply and enable
Vsupply vdd 0 {vdd}
Ven     en  0 {vdd}

* differential source, 10 kOhm a side
Bsourcep source_p 0 V = {vcm_src} + v(diff) / 2
Bsourcen source_n 0 V = {vcm_src} - v(diff) / 2
Rsourcep source_p inp 10k noisy=0
Rsourcen source_n inn 10k noisy=0

* calibration controls, set by the search
Vcal    cal    0 {vdd}
Vhalf   half   0 {vdd}
Vstrobe strobe 0 0
Vtrim6  trim6  0 {vdd}
Vtrim5  trim5  0 0
Vtrim4  trim4  0 0
Vtrim3  trim3  0 0
Vtrim2  trim2  0 0
Vtrim1  trim1  0 0
Vtrim0  trim0  0 0

* detector controls, threshold code 32 until a bench searches it
Vcdfast cdfast 0 0
Vthr5   thr5   0 {vdd}
Vthr4   thr4   0 0
Vthr3   thr3   0 0
Vthr2   thr2   0 0
Vthr1   thr1   0 0
Vthr0   thr0   0 0

* held loads
Vrssi rssi 0 {0.6 + 0}
Viref iref 0 {0.6 + 0}

Xdut vdd 0 en inp inn cal half trim6 trim5 trim4 trim3 trim2 trim1 trim0 strobe comp outp outn rssi iref
+ thr5 thr4 thr3 thr2 thr1 thr0 cdfast cd limiter_core
Ccd  cd 0 5f
