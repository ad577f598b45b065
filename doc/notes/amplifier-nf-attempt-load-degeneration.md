# NF attempt: degenerated load unit

## What was tried

A res_high_po strip (w 0.69, l 2) was put in the source of every load unit, in the core, the bias diode, the quarter unit, the two calibration feeds and the preamplifier tail, to lower the load's noise at the same current. The design was otherwise M1 W 350 L 0.15 with M2 W 175 and L2 2.5 nH, at the code where the static form of the crossing changes sign.

## Result

| | No strip | Strip in every unit |
|---|---|---|
| Code, tt / ss_125 / ss_m40 / ff_m40 | 30 / 29 / 16 / 15 | 32 / 40 / 23 / 16 |
| NF at ss_125_1v62 (dB) | 3.98 | 3.92 |
| Worst S11 (dB) | -9.37 | -8.36 |
| Feed main device at ss_125_1v62, code 29, VSD / vdsat (V) | 0.245 / 0.261 | 0.143 / 0.291 |
| Feed current at that code (uA) | 934 | 849 |

The strip's drop pushes the feeds' main devices deep into triode at VGS(2I), so each feed gives less current for the same code and the calibration settles 11 codes higher at ss_125_1v62. The lower NF came from that extra current, and S11 fell by 1 dB. The strips are not used.
