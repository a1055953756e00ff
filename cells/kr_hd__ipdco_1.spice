* kr_hd__ipdco_1 -- implicit-pulsed data-close-to-output flip-flop (ip-DCO)
* after Tschanz et al., ISLPED 2001, as described in the seed (section 2.2).
* Rising-edge triggered: Q = D sampled at the rising edge of CLK.  23 transistors.
*
* No separate pulse: the transparency window is built into the X discharge stack, which
* conducts only while CLK is high and the delayed inverted clock CKBD is still high
* (about three inverter delays after the rising edge).  X therefore discharges through
* three series nfets (D, CLK, CKBD) -- the slower discharge the seed mentions.
*
* Blocks
*   delay chain : CLK -> CK1 -> CK2 -> CKBD.
*   stage 1 : X precharged while CLK is low, discharged through D.CLK.CKBD; held by the
*             cross-coupled keeper I1/I2 for the rest of the high phase.
*   stage 2 : QI pulled up while X is low (D = 1), pulled down while CLK is high and X
*             stayed high (D = 0); X cannot change after the window, so stage 2 may use
*             the whole high phase.  QI is held by the latch I3/I4 while CLK is low.
*   output inverter : Q = !QB (QB = !QI).
* W/L in um.  nfet W >= 0.42 (smallest bin of the kit's nfet_01v8 model).
.subckt kr_hd__ipdco_1 CLK D VGND VNB VPB VPWR Q
*
* ---- delay chain (its delay is the transparency window) ----
* XMP10/XMN10: delay inverter 1, CLK -> CK1; minimum size to keep the CLK pin cap small.
XMP10 CK1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMN10 CK1 CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* XMP11/XMN11: delay inverter 2, CK1 -> CK2.
XMP11 CK2 CK1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMN11 CK2 CK1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* XMP12/XMN12: delay inverter 3, CK2 -> CKBD; drives the bottom stack nfet MN3.
* L = 0.25 trims the window (the three-high stack needs a little more than the ep-DCO).
XMP12 CKBD CK2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.25
XMN12 CKBD CK2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25
*
* ---- stage 1: dynamic node X ----
* XMP1: precharges X to VPWR while CLK is low.  W = 1.0 (was 0.65, the widest single
* finger of the p band): after a 1 is captured MP1 must lift X past the keeper inverter's
* trip (about 0.77 V at ss -40 C) against the keeper nfet XMN6, which holds X low with
* XB high.  At ss -40 C 1.60 V the pfet threshold is 0.79 V while the long keeper nfet
* (0.42/1.0) loses little to the cold: at X = 0.75 V a 0.65 um MP1 gives 48 uA against
* XMN6's 42 uA (ss 125 C: 68 against 24), so X stalled at 0.7-0.85 V for the whole low
* phase, the stack (D 50 ps before the edge) could not be told from a held 1, and a 0
* arriving late was lost (Q stayed 1 after E6).  1.0 um gives 74 uA: X is precharged
* 350 ps after CLK falls at ss -40 C.  Costs 0.3 fF on CLK, no finger, no column.
XMP1 X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* XMN1: data transistor, top of the three-high stack (next to X).
XMN1 X D n1 VNB sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=2
* XMN2: clock transistor of the stack: opens the window at the rising CLK edge (and keeps
* the stack off while MP1 precharges).
XMN2 n1 CLK n2 VNB sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=2
* XMN3: delayed-clock transistor (bottom): closes the window when CKBD falls.
XMN3 n2 CKBD VGND VNB sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=2
* XMP5/XMN5: keeper inverter I1, X -> XB.
XMP5 XB X VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMN5 XB X VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* XMK1: keeper pfet of I2 (hvt, minimum): holds X high when D = 0 and for the rest of
* the high phase after the window; the stack overpowers it for D = 1.
XMK1 X XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* XMN6: keeper nfet of I2 (L = 1.0, weak): holds X low for the rest of the high phase
* after a discharge; weak so that MP1 precharges X quickly after the falling edge.
XMN6 X XB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=1.0
*
* ---- stage 2: output node QI ----
* XMP2: pulls QI up while X is low (captures a 1).
XMP2 QI X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* XMN4: pull-down from X: on when X stayed high (captures a 0).
XMN4 QI X n3 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* XMN7b: clock transistor of the pull-down: off while CLK is low, when X is precharged
* high whatever QI holds.
XMN7b n3 CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* XMP7/XMN7: latch inverter I3, QI -> QB; also drives the output inverter.
XMP7 QB QI VPWR VPB sky130_fd_pr__pfet_01v8 W=0.65 L=0.15
XMN7 QB QI VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* XMK2: keeper pfet of I4 (hvt, minimum): holds QI high while CLK is low.
XMK2 QI QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* XMN8: keeper nfet of I4 (L = 1.0, weak): holds QI low while CLK is low.
XMN8 QI QB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=1.0
*
* ---- output inverter (drive 1, as sky130_fd_sc_hd inv_1) ----
* XMP9/XMN9: Q = !QB; isolates the latch from the load.
XMP9 Q QB VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XMN9 Q QB VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
