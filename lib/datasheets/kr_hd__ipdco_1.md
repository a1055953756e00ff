# kr_hd__ipdco_1

Implicit-pulsed data-close-to-output flip-flop (ip-DCO).

![layout of kr_hd__ipdco_1](../../build/datasheets/kr_hd__ipdco_1.png)

(Layout picture: built into `build/datasheets/kr_hd__ipdco_1.png` by `make char`; not committed.)

| | |
|---|---|
| function | `Q = D @ posedge CLK` |
| area | 35.0336 um^2 (12.88 x 2.72 um, 28 unithd sites) |
| supplies | VPWR, VGND, VPB, VNB |
| load of the figures | 9.21 fF (4 x drive kit inv_1 inputs) |
| input slew of the figures | 50 ps 10-90 % (37.5 ps 20-80 %) |

## Pins

| pin | direction | C tt_027C_1v80 (fF) | C ss_125C_1v60 (fF) | related power / ground |
|---|---|---|---|---|
| D | input | 2.13 | 2.10 | VPWR / VGND |
| CLK | input (clock) | 9.32 | 9.24 | VPWR / VGND |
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
| CLK -> Q rise / fall (ps) | 347.0 / 273.3 | 487.8 / 407.9 |
| Q transition rise / fall (ps) | 111.6 / 80.4 | 136.8 / 116.6 |
| setup D rising / falling (ps) | -16.2 / -36.1 | -36.5 / -50.9 |
| minimum D-to-Q: setup + clock-to-Q, worse edge (ps) | 330.8 | 451.3 |
| hold D rising / falling (ps) | 98.7 / 136.0 | 146.4 / 203.9 |
| minimum pulse width CLK high / low (ps) | 190.6 / 349.1 | 268.0 / 419.1 |
| CLK max transition (ps) | 540.5 | 1034.9 |
| energy per CLK cycle, D=1, Q=1 held (fJ) | 136.8 | 104.5 |
| energy per CLK cycle, D=0, Q=0 held (fJ) | 37.0 | 29.7 |
| energy per D toggle pair, CLK low (fJ) | 4.8 | 5.5 |
| leakage mean / max over states (nW) | 0.800 / 1.208 | 13.115 / 18.481 |

Conditions: `docs/characterisation.md`; full tables: `lib/liberty/`.
