* ==============================================================================
* offset_dac.spice  7-bit PMOS M-2M offset trim DAC
* ==============================================================================

.subckt offset_dac vdd vss vbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal outp outn

* ------------------------------------------------------------------------------
* Full-scale source
* ------------------------------------------------------------------------------
* five W=1.92 L=4 vbp copies, 4.8 I_U = 128 I_u into the ladder top
XMsrc1   n6    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.92 l=4 nf=1 ad=0.557 as=0.557 pd=4.42 ps=4.42
XMsrc2   n6    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.92 l=4 nf=1 ad=0.557 as=0.557 pd=4.42 ps=4.42
XMsrc3   n6    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.92 l=4 nf=1 ad=0.557 as=0.557 pd=4.42 ps=4.42
XMsrc4   n6    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.92 l=4 nf=1 ad=0.557 as=0.557 pd=4.42 ps=4.42
XMsrc5   n6    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.92 l=4 nf=1 ad=0.557 as=0.557 pd=4.42 ps=4.42

* ------------------------------------------------------------------------------
* M-2M ladder
* ------------------------------------------------------------------------------
* Every ladder and switch unit is the same PMOS with its gate at vss and its
* bulk at n6, and an on switch is the second unit of its leg. The weights are
* binary only while outp and outn sit within a few millivolts of each other,
* because the fully-on ladder also conducts between the two outputs.
* W=0.42 L=16 units, 6.7 um2 each, keep the legs near saturation at every corner
XMleg6   leg6  vss   n6    n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMser6   n5    vss   n6    n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMleg5   leg5  vss   n5    n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMser5   n4    vss   n5    n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMleg4   leg4  vss   n4    n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMser4   n3    vss   n4    n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMleg3   leg3  vss   n3    n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMser3   n2    vss   n3    n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMleg2   leg2  vss   n2    n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMser2   n1    vss   n2    n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMleg1   leg1  vss   n1    n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMser1   n0    vss   n1    n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMleg0   leg0  vss   n0    n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMser0   nh    vss   n0    n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMlegh   legh  vss   nh    n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMterm   term  vss   nh    n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Steering pairs
* ------------------------------------------------------------------------------
XMsp6    outp  tb6   leg6  n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsn6    outn  trim6 leg6  n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsp5    outp  tb5   leg5  n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsn5    outn  trim5 leg5  n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsp4    outp  tb4   leg4  n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsn4    outn  trim4 leg4  n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsp3    outp  tb3   leg3  n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsn3    outn  trim3 leg3  n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsp2    outp  tb2   leg2  n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsn2    outn  trim2 leg2  n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsp1    outp  tb1   leg1  n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsn1    outn  trim1 leg1  n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsp0    outp  tb0   leg0  n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsn0    outn  trim0 leg0  n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* half-LSB cell to outn while cal is high
XMsph    outp  cal   legh  n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsnh    outn  calb  legh  n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* always-on dummy switch keeps the termination leg at two units, its I_u/2 balances the half cell at code 64
XMtsw    outn  vss   term  n6   sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Complement inverters
* ------------------------------------------------------------------------------
* L=1 keeps the off-device leakage out of the full-scale current at ff hot
XMip6    tb6   trim6 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMin6    tb6   trim6 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMip5    tb5   trim5 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMin5    tb5   trim5 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMip4    tb4   trim4 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMin4    tb4   trim4 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMip3    tb3   trim3 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMin3    tb3   trim3 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMip2    tb2   trim2 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMin2    tb2   trim2 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMip1    tb1   trim1 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMin1    tb1   trim1 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMip0    tb0   trim0 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMin0    tb0   trim0 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMipc    calb  cal   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMinc    calb  cal   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends offset_dac
