# NF attempt: input length between 0.15 and 0.18 um

## What was tried

M1 (W 350 um, 40 fingers) and the replica were set to L 0.16 and 0.17 um, between the lower channel noise at 0.15 um and the lower gds1 and narrower T0 spread at 0.18 um. Rgm was set for about 21 mW at tt_27_1v80, the DAC unit for a typical code near 24, and Cf, CL and Rb were swept. Figures come from the macro at the code where the static form of the crossing changes sign.

## Result

| L (um) | NF at ss_125_1v62 (dB) | Worst S11 (dB) | Match |
|---|---|---|---|
| 0.15 | 4.09 | -9.80 | Cf 5.5 um, CL 4 um, Rb 1.2 um |
| 0.16 | 4.27 | -9.84 | Cf 5 um, CL 2 um, Rb 1.2 um |
| 0.16 | 4.26 | -9.62 | Cf 5.5 um, CL 2 um, Rb 1.6 um |
| 0.17 | 4.41 | -9.78 | Cf 5 um, CL 2 um, Rb 1.2 um |
| 0.17 | 4.39 | -9.66 | Cf 5.5 um, CL 2 um, Rb 1.6 um |

gamma of the kit's nfet_01v8 at W 420 um and 7 mA is 1.52, 1.65, 1.77 and 1.87 at L 0.15, 0.16, 0.17 and 0.18 um at tt_27_1v80. Neither intermediate length reached 4.2 dB, so L 0.15 um was kept.
