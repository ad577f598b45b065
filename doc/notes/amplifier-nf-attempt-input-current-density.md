# NF attempt: input width and current density

## What was tried

M1 was set to W 280, 350, 420, 490 and 504 um (fingers of 3.5 um, replica at W1/8 in the same fingers) with Rgm set for 20.5 to 21 mW at tt_27_1v80, and also at W 350 with Rgm lowered until NF met 4.3 dB, regardless of power. Stage 2 was AC-coupled with M2 at W 105 to 280 um. Figures are from the schematic at the code where the static form of the crossing changes sign.

## Result

At the same current (8.33 mA at tt_27_1v80), W 490 gave gm1 of 99.5 mS against 87.4 mS at W 350, and 82.3 against 72.5 mS at ss_125_1v62. W 280 needed 12.3 mA at tt_27_1v80 (30.7 mW) for 95 mS and was dropped. The wider device adds gate capacitance, which the match then has to cancel with a lower Rb:

| M1 W (um) | Supply at tt (mW) | Cf, Rb | G / B at ss_125_1v62 (mS) | S11 worst of three corners (dB) | NF at ss_125_1v62 (dB) |
|---|---|---|---|---|---|
| 350 | 20.8 | 7 um, w 1.41 l 0.5 | 17.4 / 8.6 | -12.19 | 5.33 |
| 490 | 20.8 | 6 um, w 1.41 l 0.5 | 18.7 / 10.6 | -10.36 | 5.09 |
| 504 | 21.3 | 6.5 um, w 1.41 l 0.3 | 18.1 / 9.9 | -11.21 | 5.19 |
| 350 | 26.1 | 6 um, w 0.69 l 0.8 | 15.2 / 13.4 | -7.65 | 4.31 |

The three corners are tt_27_1v80, ss_125_1v62 and ff_m40_1v98. At W 504 and 21.3 mW, F - 1 at ss_125_1v62 was 2.30: M1 1.20, M2 0.33, load 0.37, Rb 0.29, gate resistance 0.05. NF of 4.3 dB at ss_125_1v62 was reached only at 26 mW with S11 near -7.7 dB, so it was not closed within the power row. W 504 in 144 fingers is kept.
