enoff_latched: analog core left by a latch decision, then held off by en
* ==============================================================================
* enoff_latched.sp  core supply current with en low after a decision
* ==============================================================================
.include design/limiter_core.spice
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
.param t_en=5u t_strobe=80u t_strobe_len=2.5u t_off=90u t_end=200u
.param vin=20m

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------
* The strobe driver has its own supply, so Vsupply carries the core alone.
Vsupply vdd        0 {vdd}
Vdriver vdd_driver 0 {vdd}
Ven     en_src 0 PWL(0 0 {t_en} 0 {t_en + 100n} {vdd} {t_off} {vdd} {t_off + 100n} 0)
Ren     en_src en 1k

* One strobe through the limiter's own driver cell, a clock edge of the kit
Vstrobe strobe_src 0 PWL(0 0 {t_strobe} 0 {t_strobe + 150p} {vdd}
+                        {t_strobe + t_strobe_len} {vdd} {t_strobe + t_strobe_len + 150p} 0)
Xbstrobe strobe_src 0 0 vdd_driver vdd_driver strobe sky130_fd_sc_hd__buf_2
Cwire_strobe strobe 0 15f

* ------------------------------------------------------------------------------
* Controls, receive until en falls and the logic's reset levels after
* ------------------------------------------------------------------------------
* With en low the logic holds cal and half high, code 64 and threshold 0.
Vcal    cal_src  0 PWL(0 0 {t_off} 0 {t_off + 150p} {vdd})
Vhalf   half_src 0 PWL(0 0 {t_off} 0 {t_off + 150p} {vdd})
Rcal    cal_src  cal  1k
Rhalf   half_src half 1k
Vtrim6  trim6 0 {vdd}
Vtrim5  trim5 0 0
Vtrim4  trim4 0 0
Vtrim3  trim3 0 0
Vtrim2  trim2 0 0
Vtrim1  trim1 0 0
Vtrim0  trim0 0 0
Vcdfast cdfast 0 0
Vthr5   thr5   0 0
Vthr4   thr4   0 0
Vthr3   thr3   0 0
Vthr2   thr2   0 0
Vthr1   thr1   0 0
Vthr0   thr0   0 0

* ------------------------------------------------------------------------------
* Pins, 10 kOhm a side, 20 mV of either sign
* ------------------------------------------------------------------------------
.param polarity=1
Vpinp   pin_p 0 {0.9 + polarity * vin / 2}
Vpinn   pin_n 0 {0.9 - polarity * vin / 2}
Rpinp   pin_p inp 10k noisy=0
Rpinn   pin_n inn 10k noisy=0

* ------------------------------------------------------------------------------
* Held loads
* ------------------------------------------------------------------------------
Vrssi rssi_held 0 {0.6 + 0}
Viref iref_held 0 {0.6 + 0}
Rrssi rssi rssi_held 1
Riref iref iref_held 1

Xdut vdd 0 en inp inn cal half trim6 trim5 trim4 trim3 trim2 trim1 trim0 strobe comp outp outn rssi iref
+ thr5 thr4 thr3 thr2 thr1 thr0 cdfast cd limiter_core
Ccomp comp 0 5f
Ccd   cd   0 5f

.control
save time v(comp) v(outp) v(outn) i(vsupply)

* ------------------------------------------------------------------------------
* One decision of each sign, then en low
* ------------------------------------------------------------------------------
* The positive decision leaves comp high, the state in which the hold stage
* must still clear. A decision other than the input's sign fails the run.
foreach sign 1 -1
  alterparam polarity = $sign
  reset
  tran 0.2u 200u 0 0.2u
  meas tran outp_strobe find v(outp) at=79u
  meas tran outn_strobe find v(outn) at=79u
  meas tran comp_held find v(comp) at=89u
  meas tran comp_off find v(comp) at=199u
  meas tran supply_avg avg i(vsupply) from=150u to=200u
  let held_high = comp_held gt v(vdd)[0] / 2
  let wanted_high = $sign gt 0
  if held_high ne wanted_high
    echo "Error: the latch decided against the input, sign $sign"
    quit 1
  end
  let idd = -supply_avg * 1e9
  let out_diff = outp_strobe - outn_strobe
  print out_diff comp_held comp_off idd
  if $sign gt 0
    set idd_high = "$&idd"
  else
    set idd_low = "$&idd"
  end
  destroy all
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let idd_high_na = $idd_high
let idd_low_na = $idd_low
let idd_na = idd_high_na
if idd_low_na gt idd_na
  let idd_na = idd_low_na
end
print idd_high_na idd_low_na idd_na
.endc
.end
