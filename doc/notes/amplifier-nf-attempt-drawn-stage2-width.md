# NF attempt on the redrawn core: stage 2's width at the same current

## What was tried

M2's gate, seen through Cc2, is most of CL, so a narrower M2 at the same current should raise stage 1's gain, shrink M2's and Rb's shares of F - 1, and free S11 margin that a longer Rb can spend on noise. On the redrawn core with the re-tuned match (Cf 1 um, Rb l 1.8 um, L2 2.6 nH, C2 22.2 um, the merged capacitance-only extraction of commit 14f5087), M2 was cut from W 280 in 64 fingers to W 140 in 32 fingers of 4.375 um, and its bias diode xm2b from two fingers to one, so the 1:32 ratio and the 3.3 mA stay. Rb was then set to l 2.0, 2.2, 2.4 and 3.0 um. The changes were made in a copy of the merged extraction with a matching copy of the schematic, and run with `signoff sim` on a private configuration (rf with the real calibration, at the four corners and the seven crossings).

## Result

| M2 W (um) | Rb l (um) | NF at ss_125_1v62 (dB) | NF at ff_125_1v62_high (dB) | Worst S11, corners / crossings (dB) | Largest B (mS) |
|---|---|---|---|---|---|
| 280 | 1.8 | 4.84 | 5.02 | -10.10 / -8.66 | 10.2 |
| 140 | 1.8 | 4.90 | | -11.43 at ss_125_1v62 | |
| 140 | 2.0 | 4.83 | 5.05 | -10.87 / -8.96 | 11.4 |
| 140 | 2.2 | 4.77 | 4.99 | -10.40 / -8.61 | 11.7 |
| 140 | 2.4 | 4.72 | 4.94 | -9.99 / -8.31 | 12.1 |
| 140 | 3.0 | 4.60 | | -9.06 at ss_125_1v62 | 12.6 at ff_m40_1v98 |

At ss_125_1v62 with Rb at l 2.4 um, the stage gain rose from 3.86 to 4.54 and F - 1 fell from 2.05 to 1.97: M1 1.11, Rb 0.23, M2 0.28, the load 0.22 and its cascode 0.09 (rf_split and match_split). M2's share did not fall, because the narrower device loses gm at the same current about as fast as the gain rises, so the saving comes from Rb and from M1's factor. Narrowing M2 alone costs 0.06 dB and gives 2 mS of G, and the longest Rb that keeps S11 at -8.5 dB at the crossings and B under 12 mS is l 2.2 um, which gains 0.07 dB over the design it replaces.

The design takes M2 at W 140, and C2 at 22.5 um to keep the tank's peak at 2.46 GHz at tt_27_1v80 once drawn. Once the finger merge was corrected (layout-extraction-merge.md), S11 gained about 0.35 dB, and on the drawing with the corrected merge Rb was scanned again (`signoff sim` of rf at the four corners and the seven crossings):

| Rb l (um) | NF at ss_125_1v62 (dB) | NF at ff_125_1v62_high (dB) | Worst S11, corners / crossings (dB) | Largest B (mS) |
|---|---|---|---|---|
| 2.2 | 4.67 | 4.89 | -11.03 / -8.97 | 11.1 |
| 2.4 | 4.62 | 4.83 | -10.59 / -8.65 | 11.4 |
| 2.6 | 4.57 | 4.78 | -10.20 / -8.37 | 11.8 |

Rb is drawn at l 2.4 um, the longest that keeps S11 at -8.5 dB at the crossings. NF is not closed by this lever.
