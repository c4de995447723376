* ==============================================================================
* input_switch.spice  calibration input disconnect and common-mode short
* ==============================================================================

.subckt input_switch vdd vss en cal pinp pinn inp inn

* ------------------------------------------------------------------------------
* Control gated by en
* ------------------------------------------------------------------------------

* The gates short the chain input only while cal and en are both high. With en
* low the series gates stay closed, so the chain side and its n-wells follow
* the pins. A shunt left closed would tie the wells to vcm and forward-bias
* the series PMOS drains at the pins.

* NAND of cal and en, L=0.5 keeps the off-state leakage in the pA range at ff hot
XMnandp1 shuntb cal    vdd   vdd sky130_fd_pr__pfet_01v8 w=2   l=0.5  nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58
XMnandp2 shuntb en     vdd   vdd sky130_fd_pr__pfet_01v8 w=2   l=0.5  nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58
XMnandn1 shuntb cal    nandm vss sky130_fd_pr__nfet_01v8 w=2   l=0.5  nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58
XMnandn2 nandm  en     vss   vss sky130_fd_pr__nfet_01v8 w=2   l=0.5  nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58

* inverter, drives the gates of four switch devices in about 10 ns
XMinvn   shunt  shuntb vss   vss sky130_fd_pr__nfet_01v8 w=2   l=0.5  nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58
XMinvp   shunt  shuntb vdd   vdd sky130_fd_pr__pfet_01v8 w=4   l=0.5  nf=1 ad=1.16 as=1.16 pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Series gates, open while shunt is high
* ------------------------------------------------------------------------------

* The PMOS bodies sit in one n-well per side tied to the chain input, because
* with the body at vdd neither device of a gate turns on at ss, -40 C, 1.62 V
* and 0.9 V signal (over 100 kOhm even at W=10). The NMOS bodies stay at vss.

* W=20 adds the NMOS share, under 3 kOhm per gate with the PMOS at ss, -40 C
XMsnp    pinp   shuntb inp   vss sky130_fd_pr__nfet_01v8 w=20  l=0.15 nf=2 ad=5.8  as=5.8  pd=41.16  ps=41.16
* W=120 carries most of the current at ss, -40 C, body at inp
XMspp    pinp   shunt  inp   inp sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64
* matched to XMsnp
XMsnn    pinn   shuntb inn   vss sky130_fd_pr__nfet_01v8 w=20  l=0.15 nf=2 ad=5.8  as=5.8  pd=41.16  ps=41.16
* matched to XMspp, body at inn
XMspn    pinn   shunt  inn   inn sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64

* ------------------------------------------------------------------------------
* Common mode of the pins
* ------------------------------------------------------------------------------

* The shunt gates tie the chain input to the pins' own common mode, so the
* code is found at the common mode that the chain then receives at. A level
* made from the bias moved by 0.2 V to 0.3 V with temperature, and the first
* stage's offset moved with it by up to three LSB at ss_cold. 1 MOhm a side
* loads the 10 kOhm source by 1 %.
XRcmp1   pinp   cmp1   vss  sky130_fd_pr__res_high_po_0p35 l=250
XRcmp2   cmp1   cmp2   vss  sky130_fd_pr__res_high_po_0p35 l=250
XRcmp3   cmp2   cmp3   vss  sky130_fd_pr__res_high_po_0p35 l=250
XRcmp4   cmp3   vcm    vss  sky130_fd_pr__res_high_po_0p35 l=250
XRcmn1   pinn   cmn1   vss  sky130_fd_pr__res_high_po_0p35 l=250
XRcmn2   cmn1   cmn2   vss  sky130_fd_pr__res_high_po_0p35 l=250
XRcmn3   cmn2   cmn3   vss  sky130_fd_pr__res_high_po_0p35 l=250
XRcmn4   cmn3   vcm    vss  sky130_fd_pr__res_high_po_0p35 l=250

* ------------------------------------------------------------------------------
* Shunt gates, closed while shunt is high
* ------------------------------------------------------------------------------

* same sizes as the series gates, so both meet the same limit
XMhnp    inp    shunt  vcm   vss sky130_fd_pr__nfet_01v8 w=20  l=0.15 nf=2 ad=5.8  as=5.8  pd=41.16  ps=41.16
* shares the inp n-well with XMspp
XMhpp    inp    shuntb vcm   inp sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64
* matched to XMhnp
XMhnn    inn    shunt  vcm   vss sky130_fd_pr__nfet_01v8 w=20  l=0.15 nf=2 ad=5.8  as=5.8  pd=41.16  ps=41.16
* shares the inn n-well with XMspn
XMhpn    inn    shuntb vcm   inn sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64

.ends input_switch
