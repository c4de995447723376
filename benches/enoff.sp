enoff: whole limiter held off by en, pins at 0.9 V through 10 kOhm
* ==============================================================================
* enoff.sp  pin and supply current with en low
* ==============================================================================
.include design/limiter.spice

* ------------------------------------------------------------------------------
* Supply, enable and clock
* ------------------------------------------------------------------------------
Vsupply vdd    0 {vdd}
Ven     en     0 0

* Four clock edges take the logic from its unknown start into reset, then the
* clock stops low. The run is a transient because an operating point can hold
* the latch's SR stage at its metastable point, which draws 78 uA at ff hot.
Vclock  clk_src 0 PWL(0 0 2u 0 2.01u {vdd} 3u {vdd} 3.01u 0 4u 0 4.01u {vdd} 5u {vdd} 5.01u 0
+                     6u 0 6.01u {vdd} 7u {vdd} 7.01u 0 8u 0 8.01u {vdd} 9u {vdd} 9.01u 0)
Rclock  clk_src clk 1k
Vstep1  cd_step1 0 {0 + 0}
Vstep0  cd_step0 0 {0 + 0}

* ------------------------------------------------------------------------------
* Pins, 10 kOhm a side
* ------------------------------------------------------------------------------
Vpinp   pin_p  0 {0.9 + 0}
Vpinn   pin_n  0 {0.9 + 0}
Rpinp   pin_p  inp 10k
Rpinn   pin_n  inn 10k

* ------------------------------------------------------------------------------
* Held loads
* ------------------------------------------------------------------------------
Vrssi rssi_held 0 {0.6 + 0}
Viref iref_held 0 {0.6 + 0}
Rrssi rssi rssi_held 1
Riref iref iref_held 1

* ------------------------------------------------------------------------------
* Limiter
* ------------------------------------------------------------------------------
Xdut vdd 0 en clk inp inn cd_step1 cd_step0 rssi iref cd ready trim6 trim5 trim4 trim3 trim2 trim1 trim0
+    limiter
Ccd    cd    0 10f
Cready ready 0 10f

Ctrim6 trim6 0 5f
Ctrim5 trim5 0 5f
Ctrim4 trim4 0 5f
Ctrim3 trim3 0 5f
Ctrim2 trim2 0 5f
Ctrim1 trim1 0 5f
Ctrim0 trim0 0 5f

.control
tran 0.2u 200u 0 0.2u

* ------------------------------------------------------------------------------
* Currents over the last half, clock stopped
* ------------------------------------------------------------------------------
meas tran pinp_avg avg i(vpinp) from=100u to=200u
meas tran pinn_avg avg i(vpinn) from=100u to=200u
meas tran supply_avg avg i(vsupply) from=100u to=200u
meas tran cal_end find v(xdut.cal) at=200u
let pin_na = abs(pinp_avg) * 1e9
if abs(pinn_avg) * 1e9 gt pin_na
  let pin_na = abs(pinn_avg) * 1e9
end
let idd_na = -supply_avg * 1e9
let cal_high = cal_end gt v(vdd)[0] / 2
print pin_na idd_na cal_high
.endc
.end
