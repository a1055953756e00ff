# kr_hd__ipdco_2

Implicit-pulsed data-close-to-output flip-flop (ip-DCO).

![layout of kr_hd__ipdco_2](../../build/datasheets/kr_hd__ipdco_2.png)

(Layout picture: built into `build/datasheets/kr_hd__ipdco_2.png` by `make char`; not committed.)

| | |
|---|---|
| function | `Q = D @ posedge CLK` |
| area | 36.2848 um^2 (13.34 x 2.72 um, 29 unithd sites) |
| supplies | VPWR, VGND, VPB, VNB |
| load of the figures | 18.42 fF (4 x drive kit inv_1 inputs) |
| input slew of the figures | 50 ps 10-90 % (37.5 ps 20-80 %) |

## Pins

| pin | direction | C tt_027C_1v80 (fF) | C ss_125C_1v60 (fF) | related power / ground |
|---|---|---|---|---|
| D | input | 1.49 | 1.43 | VPWR / VGND |
| CLK | input (clock) | 10.79 | 10.63 | VPWR / VGND |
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
| CLK -> Q rise / fall (ps) | 368.4 / 253.6 | 518.3 / 375.2 |
| Q transition rise / fall (ps) | 106.1 / 72.7 | 132.8 / 105.3 |
| setup D rising / falling (ps) | -22.9 / -36.0 | -46.4 / -50.8 |
| minimum D-to-Q: setup + clock-to-Q, worse edge (ps) | 345.4 | 471.9 |
| hold D rising / falling (ps) | 99.9 / 135.6 | 147.9 / 205.1 |
| minimum pulse width CLK high / low (ps) | 207.2 / 310.4 | 293.8 / 419.1 |
| CLK max transition (ps) | 650.7 | 1135.5 |
| energy per CLK cycle, D=1, Q=1 held (fJ) | 129.0 | 101.8 |
| energy per CLK cycle, D=0, Q=0 held (fJ) | 40.1 | 32.6 |
| energy per D toggle pair, CLK low (fJ) | 6.4 | 7.5 |
| leakage mean / max over states (nW) | 1.341 / 1.780 | 20.356 / 26.881 |

## Keeper noise margins

Static noise margin of each keeper-held / dynamic node (annotation roles dynamic, keeper): the DC voltage forced on the node, from its held value, before the held value is lost (keeperroute/char/margins.py); the worst held state.  Every corner: `lib/margins_corners.md` (make corners).

| node | tt_027C_1v80 (mV) | ss_125C_1v60 (mV) | worst state (tt_027C_1v80) |
|---|---|---|---|
| X | 848 | 816 | D=1, CLK=1, stored 1: restoring current reverses |
| QI | 881 | 786 | D=1, CLK=0, stored 0: restoring current reverses |

Conditions: `docs/characterisation.md`; full tables: `lib/liberty/`.
