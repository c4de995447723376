* ==============================================================================
* chain.spice  six-stage limiting chain with RSSI sum
* ==============================================================================

.include gain_stage.spice
.include rectifier.spice

.subckt chain vdd vss vbn vbp inp inn s1p s1n outp outn rssi

* ------------------------------------------------------------------------------
* S1, twelve units
* ------------------------------------------------------------------------------
* The PTAT bleed part is L=13 rather than 7.5 (2 nA less) because the DAC sources
* 24 nA into each S1 output at mid-scale. Keep the twelve instances separate for
* the common-centroid placement.
XS1_1  vdd vss vbn vbp vbs inp inn s1p s1n gain_stage llong=13
XS1_2  vdd vss vbn vbp vbs inp inn s1p s1n gain_stage llong=13
XS1_3  vdd vss vbn vbp vbs inp inn s1p s1n gain_stage llong=13
XS1_4  vdd vss vbn vbp vbs inp inn s1p s1n gain_stage llong=13
XS1_5  vdd vss vbn vbp vbs inp inn s1p s1n gain_stage llong=13
XS1_6  vdd vss vbn vbp vbs inp inn s1p s1n gain_stage llong=13
XS1_7  vdd vss vbn vbp vbs inp inn s1p s1n gain_stage llong=13
XS1_8  vdd vss vbn vbp vbs inp inn s1p s1n gain_stage llong=13
XS1_9  vdd vss vbn vbp vbs inp inn s1p s1n gain_stage llong=13
XS1_10 vdd vss vbn vbp vbs inp inn s1p s1n gain_stage llong=13
XS1_11 vdd vss vbn vbp vbs inp inn s1p s1n gain_stage llong=13
XS1_12 vdd vss vbn vbp vbs inp inn s1p s1n gain_stage llong=13

* ------------------------------------------------------------------------------
* S2, six units
* ------------------------------------------------------------------------------
XS2_1  vdd vss vbn vbp vbs s1p s1n s2p s2n gain_stage
XS2_2  vdd vss vbn vbp vbs s1p s1n s2p s2n gain_stage
XS2_3  vdd vss vbn vbp vbs s1p s1n s2p s2n gain_stage
XS2_4  vdd vss vbn vbp vbs s1p s1n s2p s2n gain_stage
XS2_5  vdd vss vbn vbp vbs s1p s1n s2p s2n gain_stage
XS2_6  vdd vss vbn vbp vbs s1p s1n s2p s2n gain_stage

* ------------------------------------------------------------------------------
* S3, two units
* ------------------------------------------------------------------------------
XS3_1  vdd vss vbn vbp vbs s2p s2n s3p s3n gain_stage
XS3_2  vdd vss vbn vbp vbs s2p s2n s3p s3n gain_stage

* ------------------------------------------------------------------------------
* S4 to S6, one unit each
* ------------------------------------------------------------------------------
XS4_1  vdd vss vbn vbp vbs s3p s3n s4p s4n gain_stage
XS5_1  vdd vss vbn vbp vbs s4p s4n s5p s5n gain_stage
XS6_1  vdd vss vbn vbp vbs s5p s5n outp outn gain_stage

* ------------------------------------------------------------------------------
* Rectifiers and RSSI mirror
* ------------------------------------------------------------------------------
XR0 vdd vss vbn inp  inn  sum rectifier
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

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
* S1 outputs run across all twelve units and the DAC, so they get the largest estimate
Cwire_s1p  s1p  vss 10f
Cwire_s1n  s1n  vss 10f
Cwire_s2p  s2p  vss 6f
Cwire_s2n  s2n  vss 6f
Cwire_s3p  s3p  vss 4f
Cwire_s3n  s3n  vss 4f
Cwire_s4p  s4p  vss 3f
Cwire_s4n  s4n  vss 3f
Cwire_s5p  s5p  vss 3f
Cwire_s5n  s5n  vss 3f
Cwire_outp outp vss 3f
Cwire_outn outn vss 3f
Cwire_sum  sum  vss 8f

* ------------------------------------------------------------------------------
* Bleed rail
* ------------------------------------------------------------------------------
* One I_U copy runs into 42 reference-size PMOS diodes, so vbs sits where a long
* device carries I_U/42. A short-channel copy at that rail carries a current that
* rises faster than PTAT, about 0.26, 0.36 and 0.48 of a tail unit at ss cold,
* tt and ff hot for a two-device stack.
XMvbs   vbs  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd1  vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd2  vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd3  vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd4  vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd5  vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd6  vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd7  vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd8  vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd9  vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd10 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd11 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd12 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd13 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd14 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd15 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd16 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd17 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd18 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd19 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd20 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd21 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd22 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd23 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd24 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd25 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd26 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd27 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd28 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd29 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd30 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd31 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd32 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd33 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd34 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd35 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd36 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd37 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd38 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd39 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd40 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd41 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbsd42 vbs  vbs  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cwire_vbs  vbs  vdd 20f

.ends chain
