* ==============================================================================
* bias.spice  PTAT beta-multiplier bias with start-up
* ==============================================================================

.subckt bias vdd vss en vbn vbp iref

* ------------------------------------------------------------------------------
* Beta-multiplier core
* ------------------------------------------------------------------------------
* Core branches run at 3 I_U (30 nA) each. The NMOS are repeated W=2 L=4 units,
* so vbn is exactly the rail at which one W=2 L=4 reference carries I_U.

* three reference units, diode at 3 I_U
XMdio1  vbn  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdio2  vbn  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdio3  vbn  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* K=16, 48 units against the diode's 3, bulk at vss to keep n out of I R. The
* larger K dilutes the diode's and the mirror's mismatch in the drop across
* the resistor. K=64 diluted it further but raised the chain gain at ff_hot
* by 4.9 dB, because I_U then rises faster with temperature.
XMdeg1   vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg2   vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg3   vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg4   vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg5   vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg6   vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg7   vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg8   vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg9   vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg10  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg11  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg12  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg13  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg14  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg15  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg16  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg17  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg18  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg19  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg20  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg21  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg22  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg23  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg24  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg25  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg26  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg27  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg28  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg29  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg30  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg31  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg32  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg33  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg34  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg35  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg36  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg37  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg38  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg39  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg40  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg41  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg42  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg43  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg44  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg45  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg46  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg47  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdeg48  vbp  vbn  rs   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS mirror, three W=2 L=4 reference units a side
XMmir1  vbn  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmir2  vbn  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmir3  vbn  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpdio1 vbp  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpdio2 vbp  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpdio3 vbp  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* degeneration, 2.99 MOhm in four segments, sets 30 nA at 27 C. The drop is
* above U_T ln 16, because of the unequal drain voltages of the core.
XRdeg1  rs   r1   vss sky130_fd_pr__res_high_po_0p35 l=749
XRdeg2  r1   r2   vss sky130_fd_pr__res_high_po_0p35 l=749
XRdeg3  r2   r3   vss sky130_fd_pr__res_high_po_0p35 l=749
XRdeg4  r3   vss  vss sky130_fd_pr__res_high_po_0p35 l=749

* ------------------------------------------------------------------------------
* Enable and off levels
* ------------------------------------------------------------------------------
XMenp   enb  en   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenn   enb  en   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* L=0.5 keeps the off-state leakage into the rails in the pA range
XMoffp  vbp  en   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffn  vbn  enb  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Start-up and rail pre-charge
* ------------------------------------------------------------------------------
* kick is held low while en is low. After en rises, Mkick drives microamps into
* vbn, which pre-charges both rails, until the vbp copy Mcharge lifts kick to vdd.
* kick has no DC path once high, so the start-up draws no static current.
* gate held by en, so no kick current flows while the rails are forced off
XMkgate kicks enb  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L=1 limits the pre-charge current to a few microamps at ff hot
XMkick  vbn  kick kicks vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one vbp reference unit ends the kick
XMcharge kick vbp vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W=4 L=4 gate, about 130 fF, sets the kick length
XMkcap  vss  kick vss  vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkrst  kick enb  vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Reference current output
* ------------------------------------------------------------------------------
* one W=2 L=4 vbp reference unit, I_U
XMiref  iref vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias
