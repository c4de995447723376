* ==============================================================================
* limiter.spice  limiting amplifier top with calibration logic
* ==============================================================================

.include limiter_core.spice
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

.subckt limiter vdd vss en clk inp inn cd_step1 cd_step0 rssi iref cd ready
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0

* ------------------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------------------

Xcore vdd vss en inp inn cal half ktrim6 ktrim5 ktrim4 ktrim3 ktrim2 ktrim1 ktrim0
+     strobe comp outp outn rssi iref thr5 thr4 thr3 thr2 thr1 thr0 cdfast cd_core
+     limiter_core

* ------------------------------------------------------------------------------
* Calibration logic
* ------------------------------------------------------------------------------

* A single threshold, because an unknown level between two thresholds gives
* Verilog a 0-x-1 clock and two posedges.
Ain [clk en comp cd_core cd_step1 cd_step0] [dclk den dcomp dcd dstep1 dstep0] logic_in
.model logic_in adc_bridge in_low=0.85 in_high=0.85

* The vvp file is found through $ROOT, which the simulation run resolves.
Acal [dclk den dcomp dcd dstep1 dstep0] [dready dcal dhalf dcdfast dstrobe
+    dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+    dthr5 dthr4 dthr3 dthr2 dthr1 dthr0] limiter_cal
.model limiter_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/limiter_cal.vvp"]

* Edges of a kit cell output, not the 1 ns bridge default. The high level
* follows the supply parameter vdd.
Aout [dready dcal dhalf dcdfast dstrobe dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1
+    dtrim0 dthr5 dthr4 dthr3 dthr2 dthr1 dthr0]
+    [lready lcal lhalf lcdfast lstrobe ltrim6 ltrim5 ltrim4 ltrim3 ltrim2 ltrim1
+    ltrim0 lthr5 lthr4 lthr3 lthr2 lthr1 lthr0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p

* ------------------------------------------------------------------------------
* Drivers into the core
* ------------------------------------------------------------------------------
* buf_1 where the line is static or slow: a buf_2 leaks about 1.6 nA at ff hot
* against 0.85 nA, and 26 of them broke the 50 nA en-low budget. The strobe
* keeps its buf_2 for the latch's clock edge.

Xbcal    lcal    vss vss vdd vdd cal    sky130_fd_sc_hd__buf_1
Xbhalf   lhalf   vss vss vdd vdd half   sky130_fd_sc_hd__buf_1
Xbcdfast lcdfast vss vss vdd vdd cdfast sky130_fd_sc_hd__buf_1
Xbstrobe lstrobe vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
Xbk6     ltrim6  vss vss vdd vdd ktrim6 sky130_fd_sc_hd__buf_1
Xbk5     ltrim5  vss vss vdd vdd ktrim5 sky130_fd_sc_hd__buf_1
Xbk4     ltrim4  vss vss vdd vdd ktrim4 sky130_fd_sc_hd__buf_1
Xbk3     ltrim3  vss vss vdd vdd ktrim3 sky130_fd_sc_hd__buf_1
Xbk2     ltrim2  vss vss vdd vdd ktrim2 sky130_fd_sc_hd__buf_1
Xbk1     ltrim1  vss vss vdd vdd ktrim1 sky130_fd_sc_hd__buf_1
Xbk0     ltrim0  vss vss vdd vdd ktrim0 sky130_fd_sc_hd__buf_1
Xbh5     lthr5   vss vss vdd vdd thr5   sky130_fd_sc_hd__buf_1
Xbh4     lthr4   vss vss vdd vdd thr4   sky130_fd_sc_hd__buf_1
Xbh3     lthr3   vss vss vdd vdd thr3   sky130_fd_sc_hd__buf_1
Xbh2     lthr2   vss vss vdd vdd thr2   sky130_fd_sc_hd__buf_1
Xbh1     lthr1   vss vss vdd vdd thr1   sky130_fd_sc_hd__buf_1
Xbh0     lthr0   vss vss vdd vdd thr0   sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Read-back outputs
* ------------------------------------------------------------------------------

* cd is buffered to its pin, so the pin's load never slows the detector's
* own output, which the logic reads.
Xbcd     cd_core vss vss vdd vdd cd     sky130_fd_sc_hd__buf_1
Xbready  lready  vss vss vdd vdd ready  sky130_fd_sc_hd__buf_1
Xbt6     ltrim6  vss vss vdd vdd trim6  sky130_fd_sc_hd__buf_1
Xbt5     ltrim5  vss vss vdd vdd trim5  sky130_fd_sc_hd__buf_1
Xbt4     ltrim4  vss vss vdd vdd trim4  sky130_fd_sc_hd__buf_1
Xbt3     ltrim3  vss vss vdd vdd trim3  sky130_fd_sc_hd__buf_1
Xbt2     ltrim2  vss vss vdd vdd trim2  sky130_fd_sc_hd__buf_1
Xbt1     ltrim1  vss vss vdd vdd trim1  sky130_fd_sc_hd__buf_1
Xbt0     ltrim0  vss vss vdd vdd trim0  sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cwire_cal     cal     vss 20f
Cwire_half    half    vss 10f
Cwire_cdfast  cdfast  vss 10f
Cwire_strobe  strobe  vss 15f
Cwire_comp    comp    vss 5f
Cwire_cd      cd_core vss 5f
Cwire_k6      ktrim6  vss 10f
Cwire_k5      ktrim5  vss 10f
Cwire_k4      ktrim4  vss 10f
Cwire_k3      ktrim3  vss 10f
Cwire_k2      ktrim2  vss 10f
Cwire_k1      ktrim1  vss 10f
Cwire_k0      ktrim0  vss 10f
Cwire_h5      thr5    vss 10f
Cwire_h4      thr4    vss 10f
Cwire_h3      thr3    vss 10f
Cwire_h2      thr2    vss 10f
Cwire_h1      thr1    vss 10f
Cwire_h0      thr0    vss 10f

.ends limiter
