# kr_hd__ipdcopcs_4

Implicit-pulsed DCO flip-flop with the conditional pulse.

![layout of kr_hd__ipdcopcs_4](../../build/datasheets/kr_hd__ipdcopcs_4.png)

(Layout picture: built into `build/datasheets/kr_hd__ipdcopcs_4.png` by `make char`; not committed.)

| | |
|---|---|
| function | `Q = D @ posedge CLK` |
| area | 40.0384 um^2 (14.72 x 2.72 um, 32 unithd sites) |
| supplies | VPWR, VGND, VPB, VNB |
| load of the figures | 36.83 fF (4 x drive kit inv_1 inputs) |
| input slew of the figures | 50 ps 10-90 % (37.5 ps 20-80 %) |

## Pins

| pin | direction | C tt_027C_1v80 (fF) | C ss_125C_1v60 (fF) | related power / ground |
|---|---|---|---|---|
| D | input | 1.41 | 1.40 | VPWR / VGND |
| CLK | input (clock) | 14.29 | 14.09 | VPWR / VGND |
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
| CLK -> Q rise / fall (ps) | 381.9 / 276.3 | 627.3 / 414.0 |
| Q transition rise / fall (ps) | 109.4 / 73.9 | 138.9 / 107.7 |
| setup D rising / falling (ps) | -58.0 / -47.3 | -118.3 / -92.8 |
| minimum D-to-Q: setup + clock-to-Q, worse edge (ps) | 323.9 | 509.0 |
| hold D rising / falling (ps) | 136.0 / 156.7 | 148.7 / 317.8 |
| minimum pulse width CLK high / low (ps) | 202.4 / 395.4 | 418.3 / 499.6 |
| CLK max transition (ps) | 372.9 | 161.8 |
| energy per CLK cycle, D=1, Q=1 held (fJ) | 124.0 | 94.9 |
| energy per CLK cycle, D=0, Q=0 held (fJ) | 17.9 | 14.7 |
| energy per D toggle pair, CLK low (fJ) | 3.7 | 3.2 |
| leakage mean / max over states (nW) | 2.621 / 4.125 | 40.309 / 61.989 |

## Keeper noise margins

Static noise margin of each keeper-held / dynamic node (annotation roles dynamic, keeper): the DC voltage forced on the node, from its held value, before the held value is lost (keeperroute/char/margins.py); the worst held state.  Every corner: `lib/margins_corners.md` (make corners).

| node | tt_027C_1v80 (mV) | ss_125C_1v60 (mV) | worst state (tt_027C_1v80) |
|---|---|---|---|
| X | 894 | 708 | D=1, CLK=1, stored 0: restoring current reverses |
| Z | 792 | 750 | D=1, CLK=1, stored 0: X flips |
| QI | 895 | 761 | D=0, CLK=0, stored 0: restoring current reverses |

Conditions: `docs/characterisation.md`; full tables: `lib/liberty/`.
