* ==============================================================================
* input_switch.spice  calibration input disconnect and common-mode short
* ==============================================================================

.subckt input_switch vdd vss cal pinp pinn vcm inp inn

* ------------------------------------------------------------------------------
* Cal complement
* ------------------------------------------------------------------------------

* W=1 NMOS, W=2 PMOS, drives the gates of four switch devices in a few ns
XMinvn  calb cal  vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58
XMinvp  calb cal  vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Series gates, open while cal is high
* ------------------------------------------------------------------------------

* The PMOS bodies sit in one n-well per side tied to the chain input, because
* with the body at vdd neither device of a gate turns on at ss, -40 C, 1.62 V
* and 0.9 V signal (over 100 kOhm even at W=10). The NMOS bodies stay at vss.

* W=20 adds the NMOS share, under 3 kOhm per gate with the PMOS at ss, -40 C
XMsnp   pinp calb inp vss sky130_fd_pr__nfet_01v8 w=20  l=0.15 nf=2 ad=5.8  as=5.8  pd=41.16  ps=41.16
* W=120 carries most of the current at ss, -40 C, body at inp
XMspp   pinp cal  inp inp sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64
* matched to XMsnp
XMsnn   pinn calb inn vss sky130_fd_pr__nfet_01v8 w=20  l=0.15 nf=2 ad=5.8  as=5.8  pd=41.16  ps=41.16
* matched to XMspp, body at inn
XMspn   pinn cal  inn inn sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64

* ------------------------------------------------------------------------------
* Shunt gates, closed while cal is high
* ------------------------------------------------------------------------------

* same sizes as the series gates, so both meet the same limit
XMhnp   inp  cal  vcm vss sky130_fd_pr__nfet_01v8 w=20  l=0.15 nf=2 ad=5.8  as=5.8  pd=41.16  ps=41.16
* shares the inp n-well with XMspp
XMhpp   inp  calb vcm inp sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64
* matched to XMhnp
XMhnn   inn  cal  vcm vss sky130_fd_pr__nfet_01v8 w=20  l=0.15 nf=2 ad=5.8  as=5.8  pd=41.16  ps=41.16
* shares the inn n-well with XMspn
XMhpn   inn  calb vcm inn sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64

.ends input_switch
