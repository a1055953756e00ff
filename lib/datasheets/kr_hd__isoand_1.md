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
| A | input | 2.32 | 2.26 | VPWR / VGND |
| SLEEP_B | input | 2.08 | 2.04 | VPWR / VGND |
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
| A -> X rise / fall (ps) | 142.4 / 186.9 | 197.5 / 266.5 |
| X transition rise / fall (ps) | 112.5 / 70.6 | 139.5 / 106.0 |
| internal energy A -> X rise / fall (fJ) | 23.9 / 1.3 | 19.4 / 1.6 |
| SLEEP_B -> X rise / fall (ps) | 135.0 / 162.2 | 183.6 / 231.6 |
| X transition rise / fall (ps) | 112.2 / 68.4 | 139.3 / 102.8 |
| internal energy SLEEP_B -> X rise / fall (fJ) | 24.2 / -1.8 | 19.6 / -1.1 |
| leakage mean / max over states (nW) | 0.443 / 0.573 | 6.698 / 8.481 |

Conditions: `docs/characterisation.md`; full tables: `lib/liberty/`.
