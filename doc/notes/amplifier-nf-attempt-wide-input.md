# NF attempt: wider input device

## What was tried

With M1 at L 0.15, its width was raised to 420, 490 and 560 um with M2 at half the width, L2 at 2.5 nH, Cin at 45 pF and 20 pF of undamped supply decap. Rgm was set for 20.5 to 21.1 mW at tt_27_1v80 and the DAC unit for a typical code near 24. Cf (MIM side 5 to 9 um), CL (MIM side 4 to 18 um) and Rb (strip length 1.0 to 2.5 um) were then swept at the four corners. Figures come from the macro at the code where the static form of the crossing changes sign, as in the zin review deck.

## Result

| M1 width (um) | NF at ss_125_1v62 (dB) | Worst S11 (dB) | Match |
|---|---|---|---|
| 420 | 4.13 | -9.22 | Cf 7 um, CL 10 um, Rb 1.5 um |
| 490 | 3.98 | -8.92 | Cf 6 um, CL 4 um, Rb 1.0 um |
| 490 | 4.23 | -8.94 | Cf 7 um, CL 12 um, Rb 1.0 um |
| 560 | 4.29 | -6.47 | first-pass Cf, CL, Rb and Cin, not swept |
| 350 | 3.98 | -9.37 | Cf 6 um, CL 4 um, Rb 1.5 um |
| 350 | 4.22 | -10.31 | Cf 7 um, CL 8 um, Rb 1.0 um |

M1's share of F - 1 at ss_125_1v62 stayed between 0.95 and 1.05 from 350 to 560 um, because the wider device runs at lower inversion, where the replica's T0 is lower and the calibration holds a lower gm1 for the same Rgm. The input susceptance grows with the gate capacitance, so above 420 um no match reached -9 dB at every corner. W 350 um was kept, which leaves room in both NF and S11.
