* ==============================================================================
* rectifier.spice  unbalanced-pair full-wave rectifier
* ==============================================================================

.subckt rectifier vdd vss vbn inp inn out

* ------------------------------------------------------------------------------
* Pair A, wide side on inp
* ------------------------------------------------------------------------------
* K=4 as four repeated narrow devices, so the ratio holds through narrow-width effects
XMwideA1  vdd inp tailA vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMwideA2  vdd inp tailA vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMwideA3  vdd inp tailA vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMwideA4  vdd inp tailA vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* near minimum W keeps the gate load on a 35 fF stage output small
XMnarrowA out inn tailA vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* one W=2 L=4 reference copy, 10 nA
XMtailA   tailA vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Pair B, wide side on inn
* ------------------------------------------------------------------------------
XMwideB1  vdd inn tailB vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMwideB2  vdd inn tailB vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMwideB3  vdd inn tailB vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMwideB4  vdd inn tailB vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMnarrowB out inp tailB vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtailB   tailB vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends rectifier
