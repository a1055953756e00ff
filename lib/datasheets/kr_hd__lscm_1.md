# kr_hd__lscm_1

Low-to-high current-mirror level shifter, X = A.

![layout of kr_hd__lscm_1](../../build/datasheets/kr_hd__lscm_1.png)

(Layout picture: built into `build/datasheets/kr_hd__lscm_1.png` by `make char`; not committed.)

| | |
|---|---|
| function | `X = A` |
| area | 30.0288 um^2 (11.04 x 2.72 um, 24 unithd sites) |
| supplies | VPWR, VDDL, VGND, VPB, VNB |
| load of the figures | 9.21 fF (4 x drive kit inv_1 inputs) |
| input slew of the figures | 50 ps 10-90 % (37.5 ps 20-80 %) |

## Pins

| pin | direction | C tt_027C_1v80 (fF) | C ss_125C_1v60 (fF) | related power / ground |
|---|---|---|---|---|
| A | input | 6.66 | 6.85 | VDDL / VGND |
| X | output | - | - | VPWR / VGND |

## Truth table

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Timing and power

| figure | tt_027C_1v80 | ss_125C_1v60 |
|---|---|---|
| A -> X rise / fall (ps) | 422.2 / 766.2 | 482.9 / 795.0 |
| X transition rise / fall (ps) | 176.4 / 93.6 | 207.6 / 136.1 |
| internal energy A -> X rise / fall (fJ) | 69.5 / 169.2 | 56.3 / 114.3 |
| leakage mean / max over states (nW) | 25595.028 / 51190.002 | 16323.880 / 32645.085 |

Conditions: `docs/characterisation.md`; full tables: `lib/liberty/`.
