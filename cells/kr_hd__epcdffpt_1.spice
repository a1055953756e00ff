* kr_hd__epcdffpt_1 -- ep-CDFF with the pass-transistor AND pulse scheme (seed, section 3).
* Rising-edge triggered: Q = D, QN = !D sampled at the rising edge of CLK.  32 transistors.
*
* The conditional-discharge flip-flop of kr_hd__epcdff_1 with the pulse generator of
* kr_hd__epdcopt_1:
*   - pulse Z from the pass-transistor AND (N6, N7) of CLK and the three-inverter-delayed
*     CKBD, conditionally enhanced by P3 (gate X) when a 1 is captured;
*   - X discharge stack D . QB . Z (conditional discharge: no evaluation while Q = 1);
*   - X precharged by CLK (a weak-high Z cannot turn a pfet off);
*   - QI set by X (pfet), cleared by DB . CLK . CKBD (DB = !D from a D inverter: X stays
*     high both for D = 0 and for D = 1 with Q = 1, so it cannot clear QI; see
*     kr_hd__epcdff_1).  The clear is gated by the full-swing AND inputs, not by Z.
* P4 (gate CK1 = !CLK) makes N7 a transmission gate: Z reaches CKBD's level instead of
* VDD - Vtn (added for ss -40 C 1.60 V, docs/flipflops.md "The slow-cold corner").
* P3's source is CKBD, as in kr_hd__epdcopt_1 (it was CLK: P3 kept Z up after the window so
* that the three-high stack could finish pulling X down with a weak Z).  With P4, CLK ->
* P3 -> Z -> P4 -> CKBD would be a path that holds CKBD up against XMN12 once X is low:
* at tt 125 C the window then never closed (CKBD stayed high 970 ps, a D rising 300 ps
* after the edge was captured).  With the source on CKBD there is no such path, and Z no
* longer needs holding (it is full CKBD level): the 110 fJ P3/N7 fight of each 0 -> 1 cycle
* is gone too.
* W/L in um.  nfet W >= 0.42 (smallest bin of the kit's nfet_01v8 model).
.subckt kr_hd__epcdffpt_1 CLK D VGND VNB VPB VPWR Q QN
*
* ---- pulse generator: delay chain (its delay is the pulse width) ----
* XMP10/XMN10: delay inverter 1, CLK -> CK1; minimum size to keep the CLK pin cap small.
XMP10 CK1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMN10 CK1 CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* XMP11/XMN11: delay inverter 2, CK1 -> CK2.
XMP11 CK2 CK1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMN11 CK2 CK1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* XMP12/XMN12: delay inverter 3, CK2 -> CKBD; drives the AND (N6 gate, N7 and P3
* sources) and the clear nfet MN5d.  XMN12 L = 0.65 (was 0.5) sets the window to about
* 170 ps at tt (120 ps ff, 220 ps ss -40 C, 260 ps ss 125 C).  At ss -40 C the 0.5 window
* (205 ps with P4) captured nominally but the 20 % cut run (133 ps) left Q at 1.07 V 600 ps
* after E3; 0.65 passes it (140 ps).  The three-inverter window is nearly flat over
* temperature; the hold at ss 125 C still passes the bench's 300 ps test.
XMP12 CKBD CK2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
XMN12 CKBD CK2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.65
*
* ---- pulse generator: pass-transistor AND and conditional enhancement ----
* XMN6: AND half 1: gate CKBD passes CLK to Z.  While CLK is low (CKBD high) it holds Z
* at ground; during the window it passes CLK's high.
XMN6 Z CKBD CLK VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* XMN7: AND half 2: gate CLK passes CKBD to Z.  During the window it passes CKBD's high;
* when CKBD falls it pulls Z back to ground (ends the pulse).
XMN7 Z CLK CKBD VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* XMP3: conditional enhancement: on once X has fallen by |Vtp|, lifts Z to the CKBD
* level; source CKBD since P4 was added (see the header), so it cannot hold Z after the
* window and has no path to a supply.
XMP3 Z X CKBD VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* XMP4: pfet half of a transmission gate with N7 (gate CK1 = !CLK, passes CKBD to Z).
* Added for the slow-cold corner: at ss -40 C 1.60 V the nfet threshold with body effect
* is about 1.0 V, so N6/N7 alone lift Z only to about 0.95 V and the three-high stack
* never pulled X below the 0.8 V that P3, XMP2 and the keeper inverter need there
* (|Vtp| 0.8-1.0 V): a 1 was never captured.  With P4, Z follows CKBD while CLK is high
* (peak 1.3-1.4 V at ss -40 C).  Off in the low phase (CK1 high): N6 alone holds Z at 0.
* Minimum width: CK1 is also the first stage of the chain.
XMP4 Z CK1 CKBD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
*
* ---- stage 1: dynamic node X ----
* XMP1: precharges X to VPWR while CLK is low.
XMP1 X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.65 L=0.15
* XMN1: data transistor, top of the three-high stack (next to X).
XMN1 X D n1 VNB sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=2
* XMN2: conditional-discharge transistor, gated by QB: X is discharged only when Q has
* to change from 0 to 1.
XMN2 n1 QB n4 VNB sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=2
* XMN3: pulse transistor (bottom), gated by Z: discharges X only during the pulse.
XMN3 n4 Z VGND VNB sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=2
* XMP5/XMN5: keeper inverter I1, X -> XB.  Skewed (pfet 1.0): XB must rise quickly once
* X is low, against the large gates of the long keeper devices.
XMP5 XB X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XMN5 XB X VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* XMK1: keeper pfet of I2 (hvt, L = 1.0): holds X high when D = 0 and for the rest of
* the high phase; long so that the weak-Z stack can pull X past the keeper's trip.
XMK1 X XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1.0
* XMN6k: keeper nfet of I2 (L = 1.0, weak): holds X low for the rest of the high phase
* after a discharge; weak so that MP1 precharges X quickly after the falling edge.
XMN6k X XB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=1.0
*
* ---- D inverter ----
* XMP16/XMN16: DB = !D for the stage-2 clear.
XMP16 DB D VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMN16 DB D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
*
* ---- stage 2: output node QI ----
* XMP2: pulls QI up while X is low (captures a 1); X stays low for the rest of the high
* phase (CLK precharge) but falls slowly at ss, hence 2.0 um (QI also drives the QN
* inverter).
XMP2 QI X VPWR VPB sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=2
* XMN4: clear transistor gated by DB: on when D = 0 (captures a 0).
XMN4 QI DB n3 VNB sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=2
* XMN5c/XMN5d: the clear is limited to the CLK.CKBD window by two full-swing nfets
* rather than by Z: X stays high when a 0 is captured, so Z is never enhanced then, and
* an nfet with its gate at VDD - Vtn cleared QI too slowly at ss (1.6 V, 125 C).
XMN5c n3 CLK n5 VNB sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=2
XMN5d n5 CKBD VGND VNB sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=2
* XMP7/XMN7l: latch inverter I3, QI -> QB; QB drives the Q inverter and the 1.3 um gate
* of MN2, hence 1.0/0.84 um.
XMP7 QB QI VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XMN7l QB QI VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=2
* XMK2: keeper pfet of I4 (hvt, L = 0.5): holds QI high between pulses; long so that the
* three-high clear stack overpowers it quickly.
XMK2 QI QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.5
* XMN8: keeper nfet of I4 (L = 1.0, weak): holds QI low between pulses.
XMN8 QI QB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=1.0
*
* ---- output inverters (drive 1) ----
* XMP9/XMN9: Q = !QB; isolates the latch (and the QB feedback to MN2) from the load.
XMP9 Q QB VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XMN9 Q QB VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* XMP17/XMN17: QN = !QI; a buffered complement output.
XMP17 QN QI VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XMN17 QN QI VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
