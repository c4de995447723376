model_rectifier: one rectifier's output current against input, for the model
* ==============================================================================
* model_rectifier.sp  rectifier transfer for the chain model
* ==============================================================================
.include header.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Supply, bias and held output
* ------------------------------------------------------------------------------
Vsupply vdd  0 {vdd}
Ven     en   0 {vdd}
Xbias   vdd 0 en vbn vbp iref bias
Viref   iref 0 {0.6 + 0}

* The output is held where the chain's sum node sits at its null, one PMOS
* diode below the supply (0.89 V at tt). The narrow drains see only about
* 0.3 V there, which lowers their share. The model bench writes sum_drop from
* the chain run.
.include sum_node.inc
Vout    out  0 {vdd - sum_drop}

* ------------------------------------------------------------------------------
* Input at a stage output common mode
* ------------------------------------------------------------------------------
Vin     in   0 dc 0
Binp    inp  0 V = {vdd - 0.68} + v(in) / 2
Binn    inn  0 V = {vdd - 0.68} - v(in) / 2

Xrect   vdd 0 vbn inp inn out rectifier

.control
set wr_singlescale
set wr_vecnames
dc vin -0.4 0.4 2m
let current = -i(vout)
wrdata rectifier.dat current
.endc
.end
