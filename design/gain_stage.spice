* ==============================================================================
* gain_stage.spice  unit weak-inversion gain stage
* ==============================================================================

.subckt gain_stage vdd vss vbn vbl inp inn outp outn lbleed=16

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
* Copies of the vbl replica. The rail leaves the diode a current that follows
* the diode's own slope factor, so the stage gain holds near 3 over process,
* supply and temperature. L=16 runs the copy four times nearer strong
* inversion than W=2 L=4 at four times the area, and keeps the nominal gain
* within 1.2 dB at tt, ss_cold and ff_hot. S1 passes a longer L to make room
* for the DAC current.
XMbleedp outp vbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l={lbleed} nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbleedn outn vbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l={lbleed} nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends gain_stage
