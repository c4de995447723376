* ==============================================================================
* chain.spice  six-stage limiting chain with RSSI sum
* ==============================================================================

.include gain_stage.spice
.include rectifier.spice

.subckt chain vdd vss vbn inp inn s1p s1n outp outn rssi rssi_cd

* ------------------------------------------------------------------------------
* S1, sixteen units
* ------------------------------------------------------------------------------
* Sixteen units for noise at 125 C with the resistor high. The bleed is L=16.8
* rather than 16 because the DAC sources 24 nA into each S1
* output at mid-scale. Keep the instances separate for the common-centroid
* placement.
XS1_1  vdd vss vbn vbl inp inn s1p s1n gain_stage lbleed=16.8
XS1_2  vdd vss vbn vbl inp inn s1p s1n gain_stage lbleed=16.8
XS1_3  vdd vss vbn vbl inp inn s1p s1n gain_stage lbleed=16.8
XS1_4  vdd vss vbn vbl inp inn s1p s1n gain_stage lbleed=16.8
XS1_5  vdd vss vbn vbl inp inn s1p s1n gain_stage lbleed=16.8
XS1_6  vdd vss vbn vbl inp inn s1p s1n gain_stage lbleed=16.8
XS1_7  vdd vss vbn vbl inp inn s1p s1n gain_stage lbleed=16.8
XS1_8  vdd vss vbn vbl inp inn s1p s1n gain_stage lbleed=16.8
XS1_9  vdd vss vbn vbl inp inn s1p s1n gain_stage lbleed=16.8
XS1_10 vdd vss vbn vbl inp inn s1p s1n gain_stage lbleed=16.8
XS1_11 vdd vss vbn vbl inp inn s1p s1n gain_stage lbleed=16.8
XS1_12 vdd vss vbn vbl inp inn s1p s1n gain_stage lbleed=16.8
XS1_13 vdd vss vbn vbl inp inn s1p s1n gain_stage lbleed=16.8
XS1_14 vdd vss vbn vbl inp inn s1p s1n gain_stage lbleed=16.8
XS1_15 vdd vss vbn vbl inp inn s1p s1n gain_stage lbleed=16.8
XS1_16 vdd vss vbn vbl inp inn s1p s1n gain_stage lbleed=16.8

* ------------------------------------------------------------------------------
* S2, six units
* ------------------------------------------------------------------------------
XS2_1  vdd vss vbn vbl s1p s1n s2p s2n gain_stage
XS2_2  vdd vss vbn vbl s1p s1n s2p s2n gain_stage
XS2_3  vdd vss vbn vbl s1p s1n s2p s2n gain_stage
XS2_4  vdd vss vbn vbl s1p s1n s2p s2n gain_stage
XS2_5  vdd vss vbn vbl s1p s1n s2p s2n gain_stage
XS2_6  vdd vss vbn vbl s1p s1n s2p s2n gain_stage

* ------------------------------------------------------------------------------
* S3, two units
* ------------------------------------------------------------------------------
XS3_1  vdd vss vbn vbl s2p s2n s3p s3n gain_stage
XS3_2  vdd vss vbn vbl s2p s2n s3p s3n gain_stage

* ------------------------------------------------------------------------------
* S4 to S6, one unit each
* ------------------------------------------------------------------------------
XS4_1  vdd vss vbn vbl s3p s3n s4p s4n gain_stage
XS5_1  vdd vss vbn vbl s4p s4n s5p s5n gain_stage
XS6_1  vdd vss vbn vbl s5p s5n outp outn gain_stage

* ------------------------------------------------------------------------------
* Rectifiers and RSSI mirror
* ------------------------------------------------------------------------------
* Two rectifiers on the chain input carry the RSSI on to 200 mVpp, where every
* later tap is already limiting.
XR0  vdd vss vbn inp  inn  sum rectifier
XR0B vdd vss vbn inp  inn  sum rectifier
XR1 vdd vss vbn s1p  s1n  sum rectifier
XR2 vdd vss vbn s2p  s2n  sum rectifier
XR3 vdd vss vbn s3p  s3n  sum rectifier
XR4 vdd vss vbn s4p  s4n  sum rectifier
XR5 vdd vss vbn s5p  s5n  sum rectifier
XR6 vdd vss vbn outp outn sum rectifier

* L=2 for mirror matching, W=4 keeps VSG low at 70 nA and ss cold
XMsum  sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1:1 copy of XMsum
XMrssi rssi sum vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Half copy for the carrier detector. Its error cancels, because the
* detector's threshold is searched against this same copy.
XMcd   rssi_cd sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Bleed rail
* ------------------------------------------------------------------------------
* The diode current a stage needs for a gain of 3 is its input current times
* n_p / 3 n_n, and the kit's pfet slope factor n_p falls by a third from
* -40 C to 125 C at every process. The rail replica carries 1.5 I_U less the
* output of a PMOS Widlar source built from W=4 L=1 devices, whose current
* is n_p U_T ln(K I_U / I_P) / R, so each bleed leaves its diode a current
* that follows n_p and the stage gain stays within 2.7 to 3.0.

* Widlar reference, 4 I_U into four W=4 L=1 diodes. L=1 has the same slope
* factor against temperature as the L=0.5 loads, with four times the gate area
* for matching.
XMwref1  wg   wg   vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwref2  wg   wg   vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwref3  wg   wg   vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwref4  wg   wg   vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwsink1 wg   vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwsink2 wg   vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwsink3 wg   vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwsink4 wg   vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* thirty-two W=4 L=1 units, K=8. The well is tied to ws, so that the drop across
* the resistor is read against n_p U_T and not U_T.
XMwide1  vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide2  vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide3  vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide4  vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide5  vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide6  vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide7  vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide8  vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide9  vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide10 vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide11 vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide12 vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide13 vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide14 vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide15 vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide16 vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide17 vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide18 vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide19 vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide20 vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide21 vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide22 vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide23 vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide24 vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide25 vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide26 vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide27 vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide28 vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide29 vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide30 vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide31 vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide32 vbl  wg   ws   ws  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 1.525 MOhm in ten segments sets 56 nA at 27 C
XRw1   vdd  wr1  vss sky130_fd_pr__res_high_po_0p35 l=152.5
XRw2   wr1  wr2  vss sky130_fd_pr__res_high_po_0p35 l=152.5
XRw3   wr2  wr3  vss sky130_fd_pr__res_high_po_0p35 l=152.5
XRw4   wr3  wr4  vss sky130_fd_pr__res_high_po_0p35 l=152.5
XRw5   wr4  wr5  vss sky130_fd_pr__res_high_po_0p35 l=152.5
XRw6   wr5  wr6  vss sky130_fd_pr__res_high_po_0p35 l=152.5
XRw7   wr6  wr7  vss sky130_fd_pr__res_high_po_0p35 l=152.5
XRw8   wr7  wr8  vss sky130_fd_pr__res_high_po_0p35 l=152.5
XRw9   wr8  wr9  vss sky130_fd_pr__res_high_po_0p35 l=152.5
XRw10  wr9  ws   vss sky130_fd_pr__res_high_po_0p35 l=152.5

* Replica of eight unit bleeds against twelve I_U sinks. The sinks' and the
* replicas' mismatch is common to every stage, so the rail runs eight bleeds'
* worth of current, and the Widlar source twice its first size, to cut the
* spread of the chain gain over the mismatch set.
XMrep1   vbl  vbl  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep2   vbl  vbl  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep3   vbl  vbl  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep4   vbl  vbl  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep5   vbl  vbl  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep6   vbl  vbl  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep7   vbl  vbl  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep8   vbl  vbl  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrsink1 vbl  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrsink2 vbl  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrsink3 vbl  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrsink4 vbl  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrsink5 vbl  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrsink6 vbl  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrsink7 vbl  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrsink8 vbl  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrsink9 vbl  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrsink10 vbl  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrsink11 vbl  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrsink12 vbl  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends chain
