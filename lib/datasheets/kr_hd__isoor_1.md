# kr_hd__isoor_1

OR isolation clamp, X = A | SLEEP.

![layout of kr_hd__isoor_1](../../build/datasheets/kr_hd__isoor_1.png)

(Layout picture: built into `build/datasheets/kr_hd__isoor_1.png` by `make char`; not committed.)

| | |
|---|---|
| function | `X = A | SLEEP` |
| isolation | isolation enable SLEEP active high: X held at 1 while SLEEP = 1 |
| area | 8.7584 um^2 (3.22 x 2.72 um, 7 unithd sites) |
| supplies | VPWR, VGND, VPB, VNB |
| load of the figures | 9.21 fF (4 x drive kit inv_1 inputs) |
| input slew of the figures | 50 ps 10-90 % (37.5 ps 20-80 %) |

## Pins

| pin | direction | C tt_027C_1v80 (fF) | C ss_125C_1v60 (fF) | related power / ground |
|---|---|---|---|---|
| A | input | 3.67 | 3.65 | VPWR / VGND |
| SLEEP | input | 2.61 | 2.65 | VPWR / VGND |
| X | output | - | - | VPWR / VGND |

## Truth table

| A | SLEEP | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 1 |

## Timing and power

| figure | tt_027C_1v80 | ss_125C_1v60 |
|---|---|---|
| A -> X rise / fall (ps) | 161.0 / 189.2 | 235.1 / 268.2 |
| X transition rise / fall (ps) | 117.1 / 77.7 | 152.5 / 115.5 |
| internal energy A -> X rise / fall (fJ) | 28.9 / 6.8 | 23.6 / 5.9 |
| SLEEP -> X rise / fall (ps) | 146.2 / 165.1 | 206.6 / 235.1 |
| X transition rise / fall (ps) | 115.8 / 77.7 | 149.1 / 115.8 |
| internal energy SLEEP -> X rise / fall (fJ) | 26.6 / 3.4 | 21.3 / 3.0 |
| leakage mean / max over states (nW) | 0.107 / 0.157 | 2.838 / 3.753 |

Conditions: `docs/characterisation.md`; full tables: `lib/liberty/`.
