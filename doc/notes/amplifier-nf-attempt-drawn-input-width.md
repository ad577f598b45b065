# NF attempt on the redrawn core: input width at the same current

## What was tried

On the redrawn lna_core (the merged capacitance-only extraction of commit 14f5087), M1 and its replica were narrowed at the same current, to take gate capacitance off G1 and so lower the factor that G1's susceptance puts on M1's channel noise. Cf was at 1 um, Rb at l 1.8 um and the tank at L2 2.6 nH and C2 22.2 um, the match kept in the design. M1 was set to W 420 (120 fingers), 462 (132) and 546 um (156 fingers of 3.5 um) in a copy of the merged extraction, its wiring capacitances left as drawn, and Rb and Cf were scanned at each width. The scan held the drawn codes, which keeps the currents. The narrowest point was then built for real: Mr and its copy in gm_cal at W 52.5 (15 fingers), and the Rgm strips at l 8.2 um instead of 7.6, so that the calibration holds the lower gm1 at about the same code. It was run with `signoff sim` on a private configuration (rf and power with the real calibration).

## Result

Scan, worst over the four corners and seven crossings, Cf 1 um unless given:

| M1 W (um) | Cf (um) | Rb l (um) | NF at ss_125_1v62 (dB) | NF at ff_125_1v62_high (dB) | Worst S11, corners / crossings (dB) | Largest B (mS) |
|---|---|---|---|---|---|---|
| 504 | 1 | 1.8 | 4.84 | 5.02 | -10.09 / -8.66 | 10.2 |
| 504 | 1 | 2.0 | 4.78 | 4.96 | -9.61 / -8.29 | 10.5 |
| 420 | 1 | 1.8 | 4.89 | 5.04 | -10.12 / -8.89 | 8.3 |
| 420 | 1 | 2.0 | 4.82 | 4.97 | -9.62 / -8.47 | 8.6 |
| 420 | 3 | 2.0 | 4.89 | 5.03 | -9.90 / -8.62 | 9.3 |
| 420 | 5 | 2.4 | 4.90 | 5.05 | -9.50 / -8.21 | 11.1 |
| 462 | 1 | 1.8 | 4.86 | 5.02 | -10.17 / -8.81 | 9.2 |
| 546 | 1 | 1.8 | 4.85 | 5.04 | -9.92 / -8.47 | 11.1 |

M1 at W 420 um with its replica and Rgm at l 8.2 um, with the real calibration:

| Corner | Code | Gain (dB) | S11 (dB) | NF (dB) | G / B (mS) |
|---|---|---|---|---|---|
| tt_27_1v80 | 32 | 29.63 | -14.03 | 3.70 | 16.2 / 5.9 |
| ss_125_1v62 | 32 | 26.56 | -10.25 | 4.84 | 12.5 / 6.5 |
| ss_m40_1v62 | 24 | 27.62 | -11.91 | 3.15 | 13.9 / 5.9 |
| ff_m40_1v98 | 32 | 29.61 | -15.57 | 2.94 | 20.2 / 6.6 |
| ff_125_1v62_high | 26 | 23.08 | -8.89 | 5.04 | 11.9 / 8.3 |
| ff_125_1v62_low | 48 | 25.28 | -12.75 | 4.58 | 16.7 / 7.8 |
| ss_125_1v62_low | 62 | 29.21 | -14.35 | 4.37 | 18.0 / 7.0 |
| tt_125_1v62 | 38 | 27.82 | -11.94 | 4.65 | 14.5 / 6.8 |

The power bench read 22.15 mW at tt_27_1v80, because the narrower replica sits at higher inversion, where the constant-gm crossing holds the same Rgm at a slightly higher current. The narrower device takes 2 to 4 mS off B, but it also gives less conductance through Cf and Cgd1, so Rb cannot be lengthened for the same S11, and M1's share of F - 1 falls by only what its lower gm1 gives back. At the same current, NF moved by less than 0.05 dB between W 420 and 546 um. The held code at ss_125_1v62_low reached 62. W 504 um was kept, and NF was not closed.
