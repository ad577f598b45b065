# NF attempt on the drawn core: more gm1, paid for by stage 2

## What was tried

On the first drawing of lna_core (commit 5498a68), with Cf at 1 um, Rb at l 1.6 um and the tank at L2 2.5 nH and C2 23.2 um (see amplifier-nf-attempt-drawn-feedback.md), the held gm1 was raised by lowering Rgm, and the supply power kept under 21.8 mW at tt_27_1v80 by giving stage 2 fewer copies of its bias finger. M2 and its feed were cut from 32 to 28, 24 and 20 fingers of 8.75 um, so that stage 2 carries that many load units. The scan moved the held code by the same number of steps at every corner instead of changing Rgm. The chosen point was then built for real, with Rgm strips of l 7.2 um instead of 7.6 in gm_cal and M2 at 24 fingers, and run with `signoff sim` on a private configuration (rf, stability and power with the real calibration).

## Result

Scan, worst over the four corners and seven crossings:

| M2 fingers | Codes added | Supply at tt (mW) | NF at ss_125_1v62 (dB) | NF at ff_125_1v62_high (dB) | Worst S11, corners / crossings (dB) | Lowest gain (dB) |
|---|---|---|---|---|---|---|
| 32 | 0 | 21.30 | 5.07 | 5.26 | -10.22 / -8.72 | 22.76 |
| 32 | 1 | 21.78 | 5.02 | 5.20 | -10.32 / -8.80 | 23.01 |
| 28 | 2 | 21.52 | 5.02 | 5.20 | -10.69 / -9.03 | 22.62 |
| 24 | 4 | 21.68 | 4.99 | 5.17 | -11.10 / -9.29 | 22.29 |
| 20 | 6 | 21.75 | 4.99 | 5.18 | -11.16 / -9.48 | 21.68 |

The supply figures of the scan come from an operating point, which reads about 0.07 mW above the power bench. With Rgm strips at l 7.2 um and M2 at 24 fingers, with the real calibration:

| Corner | Code | Gain (dB) | S11 (dB) | NF (dB) |
|---|---|---|---|---|
| tt_27_1v80 | 34 | 27.87 | -12.75 | 3.84 |
| ss_125_1v62 | 34 | 24.86 | -11.03 | 5.04 |
| ss_m40_1v62 | 26 | 25.83 | -12.30 | 3.27 |
| ff_m40_1v98 | 35 | 28.84 | -11.64 | 2.99 |
| ff_125_1v62_high | 28 | 21.83 | -9.17 | 5.28 |
| ss_125_1v62_low | 62 | 27.15 | -12.09 | 4.60 |

The power bench read 21.61 mW at tt_27_1v80, and K stayed above 12.5 at the corners. Each mW moved from stage 2 to M1 gained only about 0.01 dB, because M2's share of F - 1 grows as its current falls almost as fast as M1's share shrinks. The higher target also takes the held code at ss_125_1v62_low to 62, past the DAC range of 4 to 59, so the calibration has no room for it. This lever gave 0.03 dB and was not kept.
