# NF attempt: more gm1 through Rgm alone

## What was tried

The first-pass sizing (M1 W 280 L 0.18, M2 W 196, load unit W 32 L 0.5 with a W 4 L 0.15 cascode, Cf 162 fF, Rb 2.2 kohm, L2 1.5 nH) was kept, and only Rgm was lowered, with the DAC unit scaled to keep the typical code near 24. Every figure below comes from an operating point, .noise and .sp of the macro at the code where the static form of the crossing changes sign (the search of the zin review deck), not from the calibration transient.

## Result

| Rgm strips (l, um) | Rgm at tt (ohm) | Supply at tt (mW) | NF at ss_125_1v62 (dB) | S11 at ss_125_1v62 (dB) |
|---|---|---|---|---|
| 12.88 | 100.3 | 19.5 | 5.16 | -8.80 |
| 12.53 | 97.9 | 20.9 | 5.07 | -8.77 |

At 20.9 mW the shares of F - 1 at ss_125_1v62 were M1 1.38, M2 0.36, load 0.37 and Rb 0.05. A sweep at ss_125_1v62 alone needed strips of l 10.5 to reach 4.42 dB, where that corner drew 25.5 mW at 1.62 V and S11 fell to -7.33 dB, because Rin drops as gm1 rises while the input susceptance stays.

M1 ran at gm/Id near 9 at ss_125_1v62, so each step of gm cost more current than the power limit allows. NF was not closed this way. The sizing that did close it moved M1 to L 0.15 (see amplifier-noise-budget.md).
