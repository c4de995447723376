* ==============================================================================
* limiter_run.inc  whole-circuit calibration and receive run
* ==============================================================================
.include design/limiter.spice

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* The clock stops at t_stop, which is t_en plus the 400 us that row ready_time
* allows, so a later ready fails the run.
.param t_en=20u        t_stop=420u
.param t_idle=420u     t_idle_len=64u
.param t_ramp=484u     t_ramp_len=96u   ramp_v=2m
.param t_small=680u    t_small_len=64u  small_vpp=4m
.param t_big=744u      t_big_len=64u    big_vpp=200m
.param t_end=808u
.param vcm_src={0.9 + 0}

* ------------------------------------------------------------------------------
* Supply, enable and clock
* ------------------------------------------------------------------------------
Vsupply vdd_src 0 PWL(0 0 10u {vdd})
Rsupply vdd_src vdd 10
Ven     en_src 0 PWL(0 0 {t_en} 0 {t_en + 100n} {vdd})
Ren     en_src en 1k
* The pulse source stops after the last clock before t_stop: each of its edges
* is a breakpoint that restarts the time step from a few nanoseconds.
.param clock_pulses={floor((t_stop - 2.5u) / 5u) + 1}
Vclock  clock_raw 0 PULSE(0 1 2.5u 10n 10n 2.49u 5u {clock_pulses})
Vgate   clock_gate 0 PWL(0 1 {t_stop} 1 {t_stop + 10n} 0)
Bclock  clock_src 0 V = v(vdd) * v(clock_raw) * v(clock_gate)
Rclock  clock_src clk 1k

* ------------------------------------------------------------------------------
* Threshold step, bit 2 (4 units)
* ------------------------------------------------------------------------------
Vstep1  cd_step1 0 {0 + 0}
Vstep0  cd_step0 0 {0 + 0}

* ------------------------------------------------------------------------------
* Differential source, 10 kOhm a side
* ------------------------------------------------------------------------------
Vramp    ramp 0 PWL(0 0 {t_ramp} 0 {t_ramp + 1u} {-ramp_v} {t_ramp + t_ramp_len} {ramp_v}
+                 {t_ramp + 2 * t_ramp_len} {-ramp_v} {t_ramp + 2 * t_ramp_len + 1u} 0)
Venvelope envelope 0 PWL(0 {cal_vpp / 2} {t_stop} {cal_vpp / 2} {t_stop + 1u} 0
+                 {t_small} 0 {t_small + 1u} {small_vpp / 2} {t_small + t_small_len} {small_vpp / 2}
+                 {t_small + t_small_len + 1u} {big_vpp / 2} {t_end} {big_vpp / 2})
Bdiff    diff 0 V = v(ramp) + v(envelope) * sin(2 * 3.14159265358979 * 125k * time)
Bsourcep source_p 0 V = {vcm_src} + v(diff) / 2
Bsourcen source_n 0 V = {vcm_src} - v(diff) / 2
Rsourcep source_p inp 10k noisy=0
Rsourcen source_n inn 10k noisy=0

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

* The step is bounded at 1 us and held by the truncation error elsewhere; the
* truncation error alone keeps the steps near 80 ns with the 200 mVpp carrier
* and 140 ns with the 4 mVpp one (tt). reltol 1e-3 (ngspice's
* default) in place of the 1e-4 of the other benches moves no figure of this
* bench by more than its tolerance at tt and ss_cold (design notes, section 1.10).
.option reltol=1e-3
.tran 1u {t_end} 0 1u

.control
save time v(vdd) v(inp) v(inn) v(xdut.outp) v(xdut.outn) v(ready) v(cd) i(vsupply) i(vrssi) i(viref)
+ v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
run
rusage time
let vin = v(inp) - v(inn)
let vout = v(xdut.outp) - v(xdut.outn)
let isupply = i(vsupply)
let irssi = i(vrssi)
let iref = i(viref)
let ready = v(ready)
let cd = v(cd)
let vdd = v(vdd)
let trim6 = v(trim6)
let trim5 = v(trim5)
let trim4 = v(trim4)
let trim3 = v(trim3)
let trim2 = v(trim2)
let trim1 = v(trim1)
let trim0 = v(trim0)
set wr_singlescale
set wr_vecnames
wrdata top.dat vdd vin vout isupply irssi iref ready cd trim6 trim5 trim4 trim3 trim2 trim1 trim0
.endc
