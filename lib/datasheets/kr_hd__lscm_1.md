# kr_hd__lscm_1

Low-to-high current-mirror level shifter, X = A.

![layout of kr_hd__lscm_1](../../build/datasheets/kr_hd__lscm_1.png)

(Layout picture: built into `build/datasheets/kr_hd__lscm_1.png` by `make char`; not committed.)

| | |
|---|---|
| function | `X = A` |
| area | 33.7824 um^2 (12.42 x 2.72 um, 27 unithd sites) |
| supplies | VPWR, VDDL, VGND, VPB, VNB |
| load of the figures | 9.21 fF (4 x drive kit inv_1 inputs) |
| input slew of the figures | 50 ps 10-90 % (37.5 ps 20-80 %) |

## Pins

| pin | direction | C tt_027C_1v80 (fF) | C ss_125C_1v60 (fF) | related power / ground |
|---|---|---|---|---|
| A | input | 9.60 | 9.63 | VDDL / VGND |
| X | output | - | - | VPWR / VGND |

## Truth table

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Timing and power

| figure | tt_027C_1v80 | ss_125C_1v60 |
|---|---|---|
| A -> X rise / fall (ps) | 425.1 / 855.8 | 481.0 / 860.2 |
| X transition rise / fall (ps) | 164.8 / 85.2 | 197.4 / 123.3 |
| internal energy A -> X rise / fall (fJ) | 72.4 / 169.7 | 58.6 / 115.9 |
| leakage mean / max over states (nW) | 25590.870 / 51181.686 | 16322.448 / 32642.221 |

Conditions: `docs/characterisation.md`; full tables: `lib/liberty/`.
