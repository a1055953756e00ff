# kr_hd__isolatch_1

Isolation latch: holds the last value of A while isolated.

![layout of kr_hd__isolatch_1](../../build/datasheets/kr_hd__isolatch_1.png)

(Layout picture: built into `build/datasheets/kr_hd__isolatch_1.png` by `make char`; not committed.)

| | |
|---|---|
| function | `X = SLEEP_B ? A : X` |
| isolation | isolation enable SLEEP_B active low: X held at its last value while SLEEP_B = 0 |
| area | 16.2656 um^2 (5.98 x 2.72 um, 13 unithd sites) |
| supplies | VPWR, VGND, VPB, VNB |
| load of the figures | 9.21 fF (4 x drive kit inv_1 inputs) |
| input slew of the figures | 50 ps 10-90 % (37.5 ps 20-80 %) |

## Pins

| pin | direction | C tt_027C_1v80 (fF) | C ss_125C_1v60 (fF) | related power / ground |
|---|---|---|---|---|
| A | input | 2.09 | 2.10 | VPWR / VGND |
| SLEEP_B | input (latch enable, transparent at 1) | 4.59 | 4.68 | VPWR / VGND |
| X | output | - | - | VPWR / VGND |

## Truth table

| SLEEP_B | A | X |
|---|---|---|
| 1 (transparent) | 0 | 0 |
| 1 (transparent) | 1 | 1 |
| 1 -> 0 (closing edge) | x | X latched (the value before the edge) |
| 0 (holding) | x | X (held) |

## Timing and power

| figure | tt_027C_1v80 | ss_125C_1v60 |
|---|---|---|
| A -> X while transparent (SLEEP_B = 1) rise / fall (ps) | 215.2 / 298.9 | 340.1 / 416.3 |
| X transition rise / fall (ps) | 118.9 / 104.5 | 162.0 / 150.5 |
| SLEEP_B -> X from SLEEP_B rising rise / fall (ps) | 201.8 / 317.4 | 312.4 / 453.8 |
| X transition rise / fall (ps) | 118.7 / 104.0 | 161.6 / 148.9 |
| setup A rising / falling to SLEEP_B falling (ps) | 166.1 / 199.5 | 273.2 / 277.6 |
| hold A rising / falling to SLEEP_B falling (ps) | -115.3 / -144.7 | -195.4 / -196.8 |
| minimum pulse width SLEEP_B high (ps) | 258.8 | 356.5 |
| energy per SLEEP_B cycle, A=1, X=1 (fJ) | 11.2 | 8.9 |
| energy per SLEEP_B cycle, A=0, X=0 (fJ) | 11.5 | 9.6 |
| energy per A toggle pair, holding (fJ) | 0.2 | 0.3 |
| internal energy A -> X rise / fall (fJ) | 35.6 / 11.8 | 28.8 / 9.7 |
| internal energy SLEEP_B -> X rise / fall (fJ) | 37.1 / 9.2 | 30.0 / 7.7 |
| leakage mean / max over states (nW) | 0.376 / 0.625 | 6.445 / 9.840 |

Conditions: `docs/characterisation.md`; full tables: `lib/liberty/`.
