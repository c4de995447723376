* ==============================================================================
* limiter_core.spice  analog top of the limiter
* ==============================================================================
* The leaf blocks (bias, input_switch, chain, offset_dac, strongarm,
* carrier_detect) are read with this file from their own files.

.subckt limiter_core vdd vss en inp inn cal half trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ strobe comp outp outn rssi iref thr5 thr4 thr3 thr2 thr1 thr0 cdfast cd

* bias
Xbias   vdd vss en vbn vbp iref bias

* input gates, shorted only while cal and en are high
Xswitch vdd vss en cal inp inn chain_inp chain_inn input_switch

* gain and rectifier chain
Xchain  vdd vss vbn chain_inp chain_inn s1p s1n outp outn rssi rssi_cd chain

* trim DAC at the first stage outputs
Xdac    vdd vss vbn vbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 half s1p s1n offset_dac

* polarity latch
Xlatch  vdd vss en strobe outp outn comp strongarm

* carrier detector on the half copy of the RSSI sum
Xcd     vdd vss en vbn vbp rssi_cd thr5 thr4 thr3 thr2 thr1 thr0 cdfast strobe cd carrier_detect

* wire estimates between blocks
Cwire_chain_inp chain_inp vss 4f
Cwire_chain_inn chain_inn vss 4f
Cwire_s1p       s1p       vss 3f
Cwire_s1n       s1n       vss 3f
Cwire_outp      outp      vss 2f
Cwire_outn      outn      vss 2f
Cwire_rssi_cd   rssi_cd   vss 3f
Cwire_vbn       vbn       vss 20f
Cwire_vbp       vbp       vdd 20f

.ends limiter_core
