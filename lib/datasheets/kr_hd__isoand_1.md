# kr_hd__isoand_1

AND isolation clamp, X = A & SLEEP_B.

![layout of kr_hd__isoand_1](../../build/datasheets/kr_hd__isoand_1.png)

(Layout picture: built into `build/datasheets/kr_hd__isoand_1.png` by `make char`; not committed.)

| | |
|---|---|
| function | `X = A & SLEEP_B` |
| isolation | isolation enable SLEEP_B active low: X held at 0 while SLEEP_B = 0 |
| area | 6.2560 um^2 (2.30 x 2.72 um, 5 unithd sites) |
| supplies | VPWR, VGND, VPB, VNB |
| load of the figures | 9.21 fF (4 x drive kit inv_1 inputs) |
| input slew of the figures | 50 ps 10-90 % (37.5 ps 20-80 %) |

## Pins

| pin | direction | C tt_027C_1v80 (fF) | C ss_125C_1v60 (fF) | related power / ground |
|---|---|---|---|---|
| A | input | 2.03 | 1.95 | VPWR / VGND |
| SLEEP_B | input | 2.39 | 2.34 | VPWR / VGND |
| X | output | - | - | VPWR / VGND |

## Truth table

| A | SLEEP_B | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | 0 |
| 1 | 1 | 1 |

## Timing and power

| figure | tt_027C_1v80 | ss_125C_1v60 |
|---|---|---|
| A -> X rise / fall (ps) | 137.6 / 183.5 | 194.7 / 258.7 |
| X transition rise / fall (ps) | 106.7 / 70.5 | 138.1 / 105.4 |
| internal energy A -> X rise / fall (fJ) | 25.1 / 0.9 | 20.1 / 0.9 |
| SLEEP_B -> X rise / fall (ps) | 133.7 / 163.5 | 187.1 / 232.8 |
| X transition rise / fall (ps) | 106.6 / 69.2 | 138.2 / 103.6 |
| internal energy SLEEP_B -> X rise / fall (fJ) | 25.0 / -1.8 | 20.0 / -1.1 |
| leakage mean / max over states (nW) | 0.131 / 0.157 | 3.164 / 3.762 |

Conditions: `docs/characterisation.md`; full tables: `lib/liberty/`.
