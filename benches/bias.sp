bias start-up from a supply ramp with the chain and DAC as loads
* ==============================================================================
* bias.sp  bias start-up and DAC full-scale settling
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply ramp and enable
* ------------------------------------------------------------------------------
Vsup    vdd     0       pwl(0 0 10u {vdd})
Ven     en_src  0       pwl(0 0 12u 0 12.2u {vdd})
Ren     en_src  en      10k
Cen     en      0       20f

* ------------------------------------------------------------------------------
* Bias under test
* ------------------------------------------------------------------------------
Xbias   vdd 0 en vbn vbp iref bias
Viref   iref    iref_h  0
Vhiref  iref_h  0       {0.6 + 0}

* ------------------------------------------------------------------------------
* DAC at full scale
* ------------------------------------------------------------------------------
* The trim bits follow en through their own source resistance, so code 127 is
* applied together with the enable.
Rtrim   en_src  trim_h  10k
Ctrim   trim_h  0       50f
Vdac    vdd     vdd_dac 0
Xdac    vdd_dac 0 vbn vbp trim_h trim_h trim_h trim_h trim_h trim_h trim_h 0 s1p s1n offset_dac

* ------------------------------------------------------------------------------
* Chain as rail and DAC load
* ------------------------------------------------------------------------------
Vcm     cm      0       {0.9 + 0}
Rinp    cm      inp     10k
Rinn    cm      inn     10k
Xchain  vdd 0 vbn inp inn s1p s1n outp outn rssi rssi_cd chain
Vcdcopy rssi_cd 0 {0.6 + 0}
Vrssi   rssi    rssi_h  0
Vhrssi  rssi_h  0       {0.6 + 0}

* ------------------------------------------------------------------------------
* Rail and tail probes
* ------------------------------------------------------------------------------
* A balanced unit on the source common mode sets a stage output level. A
* second unit fed from it sits where S2 to S6 sit, so its tail shows their
* headroom, and one bleed copy at that level reads the rail vbl as a current.
* vbl is buffered because a device terminal cannot reach a net inside the chain.
.include design/gain_stage.spice
Bvbl    vbl_copy 0      V = v(xchain.vbl)
Xlevel  vdd 0 vbn vbl_copy cm cm level_p level_n gain_stage
Xunit   vdd 0 vbn vbl_copy level_p level_n unit_p unit_n gain_stage
Vbleed  vdd     bleed_s 0
XMprobe bleed_d vbl_copy bleed_s vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Bbleed  bleed_d 0       V = v(level_p)

* The rail replicas sit with the drain on vbl, the bleeds at a stage output
* level. A second copy with its drain on vbl shows what that difference costs.
Vdiode  vdd     diode_s 0
XMdiode diode_d vbl_copy diode_s vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Bdiode  diode_d 0       V = v(vbl_copy)

* Gear integration is used because trapezoidal ringing on the DAC supply
* ammeter swings by tens of nA and hides the 1 % settling point.
.options method=gear

.control
tran 0.1u 400u 0 0.1u

* ------------------------------------------------------------------------------
* Reference current start-up
* ------------------------------------------------------------------------------
let iu = i(viref)
let iu_final = iu[length(iu) - 1]
let iu_error = abs(iu - iu_final) / abs(iu_final)
let vdd_final = v(vdd)[length(v(vdd)) - 1]
let en_half = vdd_final / 2
meas tran t_en when v(en)=$&en_half rise=1
meas tran t_iref when iu_error=0.2 fall=last
if iu_final lt 2n
  let started = 0
else
  if t_iref lt 300u
    let started = 1
  else
    let started = 0
  end
end
let iref_na = iu_final * 1e9
echo "started = $&started"
echo "iref_na = $&iref_na"

* ------------------------------------------------------------------------------
* DAC full-scale settling
* ------------------------------------------------------------------------------
let idac = i(vdac)
let idac_final = idac[length(idac) - 1]
let idac_error = abs(idac - idac_final) / abs(idac_final)
meas tran t_dac when idac_error=0.01 fall=last
let dac_settle_us = (t_dac - t_en) * 1e6
let dac_na = idac_final * 1e9
echo "dac_settle_us = $&dac_settle_us"
echo "dac_fullscale_na = $&dac_na"

* ------------------------------------------------------------------------------
* Unit drain headroom at full scale
* ------------------------------------------------------------------------------
* Every bit and the half cell drive s1p, whose diode load then carries the
* least current and sits highest.
let last = length(v(vdd)) - 1
let headroom = 10
foreach node d6 d5 d4 d3 d2 d1 d0 dh
  let drop = v(xdac.n6)[last] - v(xdac.$node)[last]
  if drop lt headroom
    let headroom = drop
  end
end
let dac_headroom_mv = headroom * 1000
echo "dac_headroom_mv = $&dac_headroom_mv"

* ------------------------------------------------------------------------------
* Rail settling and tail headroom
* ------------------------------------------------------------------------------
let ibleed = i(vbleed)
let ibleed_final = ibleed[last]
let ibleed_error = abs(ibleed - ibleed_final) / abs(ibleed_final)
meas tran t_vbl when ibleed_error=0.01 fall=last
let vbl_settle_us = (t_vbl - t_en) * 1e6
let bleed_na = abs(ibleed_final) * 1e9
echo "vbl_settle_us = $&vbl_settle_us"
echo "bleed_na = $&bleed_na"
let idiode_final = i(vdiode)[last]
let replica_copy_pct = abs(ibleed_final / idiode_final - 1) * 100
echo "replica_copy_pct = $&replica_copy_pct"
let tail_headroom_mv = v(xunit.tail)[last] * 1000
echo "tail_headroom_mv = $&tail_headroom_mv"
.endc
.end
