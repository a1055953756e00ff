# kr_hd__lsxc_1

Low-to-high cross-coupled level shifter, X = A.

![layout of kr_hd__lsxc_1](../../build/datasheets/kr_hd__lsxc_1.png)

(Layout picture: built into `build/datasheets/kr_hd__lsxc_1.png` by `make char`; not committed.)

| | |
|---|---|
| function | `X = A` |
| area | 27.5264 um^2 (10.12 x 2.72 um, 22 unithd sites) |
| supplies | VPWR, VDDL, VGND, VPB, VNB |
| load of the figures | 9.21 fF (4 x drive kit inv_1 inputs) |
| input slew of the figures | 50 ps 10-90 % (37.5 ps 20-80 %) |

## Pins

| pin | direction | C tt_027C_1v80 (fF) | C ss_125C_1v60 (fF) | related power / ground |
|---|---|---|---|---|
| A | input | 9.51 | 9.53 | VDDL / VGND |
| X | output | - | - | VPWR / VGND |

## Truth table

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Timing and power

| figure | tt_027C_1v80 | ss_125C_1v60 |
|---|---|---|
| A -> X rise / fall (ps) | 236.5 / 772.2 | 270.8 / 843.2 |
| X transition rise / fall (ps) | 119.2 / 97.2 | 143.4 / 143.0 |
| internal energy A -> X rise / fall (fJ) | 39.3 / 17.4 | 31.4 / 15.2 |
| leakage mean / max over states (nW) | 0.336 / 0.599 | 6.244 / 9.169 |

Conditions: `docs/characterisation.md`; full tables: `lib/liberty/`.
