* ==============================================================================
* strongarm.spice  clocked StrongARM comparator with SR hold
* ==============================================================================

.subckt strongarm vdd vss en clk inp inn comp

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------

* W=0.42 L=1 slows the tail so the pair integrates longer before the latch
* regenerates, and cuts its leakage while clk is low.
XMtail tail  clk   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* W=1 L=0.5 for an estimated 8 mV sigma offset at about 5 fF of gate load
XMinp  xn    inp   tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to XMinp
XMinn  xp    inn   tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Regenerative pair
* ------------------------------------------------------------------------------

* L=0.3 to reduce the latch offset seen through the input pair gain
XMnln  latn  latp  xn   vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to XMnln
XMnlp  latp  latn  xp   vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L=0.3 for matching, W balances the NMOS pull-down
XMpln  latn  latp  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to XMpln
XMplp  latp  latn  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Reset switches
* ------------------------------------------------------------------------------

* minimum size, precharge in a few ns is ample at 100 kHz
XMrln  latn  clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matched to XMrln
XMrlp  latp  clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* internal nodes also precharged so no memory is left from the last decision
XMrxn  xn    clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matched to XMrxn
XMrxp  xp    clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Isolation inverters
* ------------------------------------------------------------------------------

* Both inverters sit low in reset whatever comp holds, so the latch nodes see
* the same load every cycle. Gates of the SR latch on the latch nodes would
* load them according to the last decision. These and the SR gates are L=0.5,
* because at L=0.15 they leak 360 nA at ff hot while en is low.

* minimum NMOS, sets rise when latn falls
XMisn  setn  latn  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* W=0.84 for a balanced edge
XMisp  setn  latn  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* matched to XMisn
XMirn  rstn  latp  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matched to XMisp
XMirp  rstn  latp  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* SR hold latch
* ------------------------------------------------------------------------------

* NOR comp = !(rstn | compb), series PMOS at W=0.84
XMpa1  comp  rstn  mida vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpa2  mida  compb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum size pull-downs
XMna1  comp  rstn  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMna2  comp  compb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NOR compb = !(setn | comp), mirror of the first
XMpb1  compb setn  midb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpb2  midb  comp  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMnb1  compb setn  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnb2  compb comp  hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Clear on en low
* ------------------------------------------------------------------------------

* en low pulls compb high, so the hold stage powers up with comp low and
* never rests at its midpoint, where both NOR gates conduct
XMclr  compb en    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* en low also opens compb's hold path through a high comp. Without it XMclr
* fights XMnb2 for as long as en stays low, 11 uA to 38 uA over the corners.
XMnen  hold  en    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends strongarm
