# NF attempt: AC-coupled stage 2 with its own bias

## What was tried

M2's gate was moved off D1 onto a MIM (xcc2), with its DC level from a diode-connected finger of M2 (xm2b) through a 20 kohm res_high_po. The diode is fed by one copy of the load unit (W 40 L 0.5 with its W 4.5 L 0.15 cascode) on VBP and VBPC, so I2 is set by the finger ratio and the held code, and no longer by how closely D1 matches M2's VGS. M1 was W 350 L 0.15 in 100 fingers and Cin 9 units. Stage 2 width, current and Cf were then swept. Figures are from the schematic at the code where the static form of the crossing changes sign.

## Result

First cut, M2 W 175 at 1:20 (I2 near 0.27 I1), Cf 5.5 um, Rb w 0.69 l 1.2:

| Corner | I2 (mA) | Supply (mW) | S11 (dB) | Gain (dB) | NF (dB) |
|---|---|---|---|---|---|
| tt_27_1v80 | 1.96 | 17.71 | -8.48 | 25.34 | 3.46 |
| ss_125_1v62 | 2.09 | 15.95 | -7.95 | 22.08 | 4.74 |
| ss_m40_1v62 | 1.41 | 11.76 | -8.49 | 22.72 | 3.03 |
| ff_m40_1v98 | 1.70 | 19.27 | -8.09 | 25.66 | 2.60 |

Raising Cf alone to lift G at ss_125_1v62 cost stage 1 gain, and M2's share of F - 1 grew fastest:

| Cf side (um) | G (mS) | B (mS) | NF (dB) | M2 share |
|---|---|---|---|---|
| 5.5 | 12.1 | 10.8 | 4.74 | 0.31 |
| 8 | 15.3 | 12.9 | 5.23 | 0.49 |
| 11 | 20.2 | 15.8 | 5.90 | 0.83 |
| 14 | 24.9 | 18.4 | 6.83 | 1.42 |

M2's width at about 0.37 I1 (Rgm strips l 9.0, Cf 5 um, Rb w 0.69 l 1.0), all at ss_125_1v62:

| M2 W (um) | NF (dB) | Gain (dB) | S11 (dB) |
|---|---|---|---|
| 52.5 | 4.74 | 20.6 | -8.53 |
| 70 | 4.64 | 22.0 | -8.50 |
| 105 | 4.55 | 23.4 | -8.40 |
| 140 | 4.52 | 24.0 | -8.26 |
| 210 | 4.50 | 24.4 | -7.90 |

AC coupling is kept, with M2 wide (W 280 in the final sizing) and fed from one load unit. It makes I2 a fixed fraction of I1, which holds the gain spread over the corners to about 2 dB because both currents follow the calibration. It did not close NF. At 20.8 mW the best NF at ss_125_1v62 was 4.50 dB, with S11 at -7.9 dB there.
