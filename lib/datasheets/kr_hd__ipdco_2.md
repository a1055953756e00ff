# kr_hd__ipdco_2

Implicit-pulsed data-close-to-output flip-flop (ip-DCO).

![layout of kr_hd__ipdco_2](../../build/datasheets/kr_hd__ipdco_2.png)

(Layout picture: built into `build/datasheets/kr_hd__ipdco_2.png` by `make char`; not committed.)

| | |
|---|---|
| function | `Q = D @ posedge CLK` |
| area | 40.0384 um^2 (14.72 x 2.72 um, 32 unithd sites) |
| supplies | VPWR, VGND, VPB, VNB |
| load of the figures | 18.42 fF (4 x drive kit inv_1 inputs) |
| input slew of the figures | 50 ps 10-90 % (37.5 ps 20-80 %) |

## Pins

| pin | direction | C tt_027C_1v80 (fF) | C ss_125C_1v60 (fF) | related power / ground |
|---|---|---|---|---|
| D | input | 1.42 | 1.48 | VPWR / VGND |
| CLK | input (clock) | 10.24 | 10.09 | VPWR / VGND |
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
| CLK -> Q rise / fall (ps) | 377.1 / 255.1 | 533.0 / 377.2 |
| Q transition rise / fall (ps) | 106.2 / 73.0 | 132.9 / 105.4 |
| setup D rising / falling (ps) | -19.6 / -36.4 | -41.9 / -51.2 |
| minimum D-to-Q: setup + clock-to-Q, worse edge (ps) | 357.5 | 491.1 |
| hold D rising / falling (ps) | 96.5 / 142.2 | 144.4 / 211.8 |
| minimum pulse width CLK high / low (ps) | 214.6 / 323.3 | 308.6 / 435.7 |
| CLK max transition (ps) | 650.7 | 1135.5 |
| energy per CLK cycle, D=1, Q=1 held (fJ) | 133.5 | 105.0 |
| energy per CLK cycle, D=0, Q=0 held (fJ) | 38.3 | 31.2 |
| energy per D toggle pair, CLK low (fJ) | 6.7 | 7.7 |
| leakage mean / max over states (nW) | 1.341 / 1.780 | 20.367 / 26.912 |

## Keeper noise margins

Static noise margin of each keeper-held / dynamic node (annotation roles dynamic, keeper): the DC voltage forced on the node, from its held value, before the held value is lost (keeperroute/char/margins.py); the worst held state.  Every corner: `lib/margins_corners.md` (make corners).

| node | tt_027C_1v80 (mV) | ss_125C_1v60 (mV) | worst state (tt_027C_1v80) |
|---|---|---|---|
| X | 851 | 815 | D=0, CLK=1, stored 1: restoring current reverses |
| QI | 881 | 786 | D=0, CLK=0, stored 0: restoring current reverses |

Conditions: `docs/characterisation.md`; full tables: `lib/liberty/`.
