* kr_hd__epdcopt_1 -- ep-DCO with the pass-transistor AND pulse scheme (seed, section 3:
* the explicit flip-flops with the pulse control scheme of Hwang, Lin, Sheu 2012).
* Rising-edge triggered: Q = D sampled at the rising edge of CLK.  26 transistors.
*
* Differences from kr_hd__epdco_1:
*   - the NAND2 + inverter of the pulse generator become a two-nfet pass-transistor AND
*     (N6, N7) of CLK and the three-inverter-delayed CKBD: node Z is the pulse.  It only
*     rises to a weak high (VDD - Vtn, a little more while CKBD is coupled above VDD);
*   - P3 (gate X) pulls Z up to CKBD once X has started to fall: a conditionally
*     enhanced pulse when a 1 is captured (the pull-up pfet the seed asks for, because a
*     pass transistor cannot pass a proper 1);
*   - a weak-high Z cannot turn a pfet off, so Z only drives nfets: X is precharged by
*     CLK (low phase) instead of by the pulse, and the stage-2 pull-down is gated by CLK
*     (X is held by its keeper for the rest of the high phase, so stage 2 may use it);
*   - P4 (gate CK1 = !CLK) makes N7 a transmission gate, so Z reaches CKBD's level
*     instead of VDD - Vtn: added for ss -40 C (docs/flipflops.md, "The slow-cold corner").
*   The discharge path stays two nfets (D, Z), as the seed notes for the explicit FFs.
* P3's source is CKBD, not VPWR: see docs/flipflops.md (with VPWR, P3 fights N7/I3 for
* the whole high phase whenever a 1 is held, or keeps Z high into the low phase).
* W/L in um.  nfet W >= 0.42 (smallest bin of the kit's nfet_01v8 model).
.subckt kr_hd__epdcopt_1 CLK D VGND VNB VPB VPWR Q
*
* ---- pulse generator: delay chain (its delay is the pulse width) ----
* XMP10/XMN10: delay inverter 1, CLK -> CK1; minimum size to keep the CLK pin cap small.
XMP10 CK1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMN10 CK1 CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* XMP11/XMN11: delay inverter 2, CK1 -> CK2.
XMP11 CK2 CK1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMN11 CK2 CK1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* XMP12/XMN12: delay inverter 3, CK2 -> CKBD; drives the AND (N6 gate, N7, P3 and P4
* sources).  XMN12 L = 0.8 (was 0.5) sets the window (CLK rise to CKBD fall) to about
* 155 ps at tt (110 ff, 205 ss -40 C, 235 ss 125 C).  At ss -40 C 1.60 V the 0.5 window
* (175 ps with P4) captured nominally but not with the bench's 20 % cut (window 124 ps):
* X fell to 0.26 V and crept back.  The three-inverter window is nearly flat over
* temperature, and the hold at ss 125 C (161 ps before) had the slack to lengthen it.
XMP12 CKBD CK2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
XMN12 CKBD CK2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.8
*
* ---- pulse generator: pass-transistor AND and conditional enhancement ----
* XMN6: AND half 1: gate CKBD passes CLK to Z.  While CLK is low (CKBD high) it holds Z
* at ground; during the window it passes CLK's high.
XMN6 Z CKBD CLK VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* XMN7: AND half 2: gate CLK passes CKBD to Z.  During the window it passes CKBD's high;
* when CKBD falls it pulls Z back to ground (ends the pulse).
XMN7 Z CLK CKBD VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* XMP3: conditional enhancement: on once X has fallen by |Vtp|, lifts Z to the full
* CKBD level (about VDD during the window); no path to a supply, so no static current.
XMP3 Z X CKBD VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* XMP4: pfet half of a transmission gate with N7 (gate CK1 = !CLK, passes CKBD to Z).
* Added for the slow-cold corner: at ss -40 C 1.60 V the nfet threshold with body effect
* is about 1.0 V, so N6/N7 alone lift Z only to 1.0 V (N3 overdrive ~0.15 V); X stopped
* at 0.70 V when the window closed, above the 0.8 V-below-VDD that P3, XMP2 and the
* keeper inverter need (|Vtp| ~0.8-1.0 V there), and was never captured.  With P4 Z
* follows CKBD while CLK is high (peak 1.2-1.4 V at ss -40 C, set by CKBD, which is
* falling by then).  P4 is off in the low phase (CK1 high), so N6 alone holds Z at 0 and
* no path to a supply is added; after the window N7 takes Z fully to 0 (P4 only to
* |Vtp|, but that leaves N3 off).  Minimum width: CK1 is also the chain's first stage.
XMP4 Z CK1 CKBD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
*
* ---- stage 1: dynamic node X ----
* XMP1: precharges X to VPWR while CLK is low.
XMP1 X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.65 L=0.15
* XMN1: data transistor, top of the two-high stack (next to X).
XMN1 X D n1 VNB sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=2
* XMN3: pulse transistor, gated by Z: discharges X only during the pulse.
XMN3 n1 Z VGND VNB sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=2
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
* ---- stage 2: output node QI ----
* XMP2: pulls QI up while X is low (captures a 1).  1.5 um, two fingers (was 1.0): at ss
* -40 C |Vtp| is near 1 V, so with X at 0.2-0.3 V a 1.0 um XMP2 raised QI against XMN8
* too slowly (Q 1.2 V 600 ps after the edge in the 20 % cut run).
XMP2 QI X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=2
* XMN4: pull-down from X: on when X stayed high (captures a 0).
XMN4 QI X n3 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* XMN5c: clock transistor of the pull-down: off while CLK is low, when X is precharged
* high whatever QI holds.  Full-swing CLK, not Z: a 0 is captured without enhancement.
XMN5c n3 CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* XMP7/XMN7l: latch inverter I3, QI -> QB; also drives the output inverter.
XMP7 QB QI VPWR VPB sky130_fd_pr__pfet_01v8 W=0.65 L=0.15
XMN7l QB QI VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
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
