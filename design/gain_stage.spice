* ==============================================================================
* gain_stage.spice  unit weak-inversion gain stage
* ==============================================================================

.subckt gain_stage vdd vss vbn vbp vbs inp inn outp outn llong=7.5

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
* W=4 L=1 keeps VGS low for headroom at ss cold, 4 um2 of gate for matching
XMinp   outn inp  tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinn   outp inn  tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* three repeated W=2 L=4 reference copies, 30 nA. A single W=6 device runs 10 % to 30 % high.
XMtail1 tail vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail2 tail vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail3 tail vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Diode loads
* ------------------------------------------------------------------------------
* L=0.5 lowers VSG to 0.85 V at ss cold, so the next tail keeps headroom
XMloadp outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMloadn outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Bleeds
* ------------------------------------------------------------------------------
* The kit's pfet gm/ID hardly moves with temperature while the nfet's follows
* 1/T, so a PTAT bleed alone gives a stage gain of 4.8 at ss cold and 2.8 at ff
* hot. Each bleed is a PTAT part from vbp plus a part from vbs that rises faster
* than PTAT, which holds the gain near 3.0 at every corner.

* PTAT part, L={llong} sets its share (S1 passes a longer one for the DAC current)
XMbleedp outp vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l={llong} nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbleedn outn vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l={llong} nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* faster-than-PTAT part, two short devices in series as the vbs copy
XMfastp1 fastp vbs vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfastp2 outp  vbs fastp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfastn1 fastn vbs vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfastn2 outn  vbs fastn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends gain_stage
