* ==============================================================================
* offset_dac.spice  7-bit PMOS M-2M offset trim DAC
* ==============================================================================

.subckt offset_dac vdd vss vbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal outp outn
+ wu=1 lu=2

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
* Every ladder and switch unit is the same PMOS with its gate at vss, so the
* division holds in any inversion level. An on switch is the second unit of its leg.
* units W=1 L=2, about 2 um2 each, size the bit weights for matching
XMleg6   leg6  vss   n6    n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMser6   n5    vss   n6    n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMleg5   leg5  vss   n5    n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMser5   n4    vss   n5    n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMleg4   leg4  vss   n4    n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMser4   n3    vss   n4    n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMleg3   leg3  vss   n3    n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMser3   n2    vss   n3    n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMleg2   leg2  vss   n2    n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMser2   n1    vss   n2    n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMleg1   leg1  vss   n1    n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMser1   n0    vss   n1    n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMleg0   leg0  vss   n0    n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMser0   nh    vss   n0    n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMlegh   legh  vss   nh    n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMterm   term  vss   nh    n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}

* ------------------------------------------------------------------------------
* Steering pairs
* ------------------------------------------------------------------------------
XMsp6    outp  tb6   leg6  n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMsn6    outn  trim6 leg6  n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMsp5    outp  tb5   leg5  n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMsn5    outn  trim5 leg5  n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMsp4    outp  tb4   leg4  n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMsn4    outn  trim4 leg4  n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMsp3    outp  tb3   leg3  n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMsn3    outn  trim3 leg3  n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMsp2    outp  tb2   leg2  n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMsn2    outn  trim2 leg2  n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMsp1    outp  tb1   leg1  n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMsn1    outn  trim1 leg1  n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMsp0    outp  tb0   leg0  n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMsn0    outn  trim0 leg0  n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
* half-LSB cell to outn while cal is high
XMsph    outp  cal   legh  n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XMsnh    outn  calb  legh  n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
* always-on dummy switch keeps the termination leg at two units
XMtsw    outn  vss   term  n6   sky130_fd_pr__pfet_01v8 w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}

* ------------------------------------------------------------------------------
* Complement inverters
* ------------------------------------------------------------------------------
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
