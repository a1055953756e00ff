# kr_hd__ipdco_1

Implicit-pulsed data-close-to-output flip-flop (ip-DCO).

![layout of kr_hd__ipdco_1](../../build/datasheets/kr_hd__ipdco_1.png)

(Layout picture: built into `build/datasheets/kr_hd__ipdco_1.png` by `make char`; not committed.)

| | |
|---|---|
| function | `Q = D @ posedge CLK` |
| area | 37.5360 um^2 (13.80 x 2.72 um, 30 unithd sites) |
| supplies | VPWR, VGND, VPB, VNB |
| load of the figures | 9.21 fF (4 x drive kit inv_1 inputs) |
| input slew of the figures | 50 ps 10-90 % (37.5 ps 20-80 %) |

## Pins

| pin | direction | C tt_027C_1v80 (fF) | C ss_125C_1v60 (fF) | related power / ground |
|---|---|---|---|---|
| D | input | 1.58 | 1.38 | VPWR / VGND |
| CLK | input (clock) | 10.88 | 10.79 | VPWR / VGND |
| Q | output | - | - | VPWR / VGND |

## Truth table

| CLK | D | Q (next) |
|---|---|---|
| rising | 0 | 0 |
| rising | 1 | 1 |
| 0, 1 or falling | x | Q (held) |

## Timing and power

| figure | tt_027C_1v80 | ss_125C_1v60 |
|---|---|---|
| CLK -> Q rise / fall (ps) | 359.6 / 282.4 | 504.7 / 424.4 |
| Q transition rise / fall (ps) | 111.0 / 80.2 | 136.5 / 116.8 |
| setup D rising / falling (ps) | -36.5 / -39.3 | -62.8 / -55.7 |
| minimum D-to-Q: setup + clock-to-Q, worse edge (ps) | 323.1 | 441.9 |
| hold D rising / falling (ps) | 125.3 / 146.6 | 180.8 / 220.6 |
| minimum pulse width CLK high / low (ps) | 212.7 / 288.3 | 299.4 / 395.2 |
| CLK max transition (ps) | 783.4 | 1500.0 |
| energy per CLK cycle, D=1, Q=1 held (fJ) | 140.6 | 110.7 |
| energy per CLK cycle, D=0, Q=0 held (fJ) | 44.7 | 36.1 |
| energy per D toggle pair, CLK low (fJ) | 6.8 | 7.8 |
| leakage mean / max over states (nW) | 0.885 / 1.208 | 14.140 / 18.503 |

## Keeper noise margins

Static noise margin of each keeper-held / dynamic node (annotation roles dynamic, keeper): the DC voltage forced on the node, from its held value, before the held value is lost (keeperroute/char/margins.py); the worst held state.  Every corner: `lib/margins_corners.md` (make corners).

| node | tt_027C_1v80 (mV) | ss_125C_1v60 (mV) | worst state (tt_027C_1v80) |
|---|---|---|---|
| X | 852 | 816 | D=1, CLK=1, stored 1: restoring current reverses |
| QI | 852 | 819 | D=0, CLK=0, stored 0: restoring current reverses |

Conditions: `docs/characterisation.md`; full tables: `lib/liberty/`.
