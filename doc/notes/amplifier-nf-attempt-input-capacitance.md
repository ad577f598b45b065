# NF attempt: input capacitance and gate finger plan

## What was tried

With the layout estimates in place, Cin was cut from 25 units of 30 um (45 pF, 401 fF of bottom plate on G1) to 6, 9 and 12 units, and M1 (W 350 L 0.15) was split into 80, 100 and 120 fingers, which brings the gate resistance estimate from 7.8 ohm to 2.4, 1.7 and 1.3 ohm. The replica followed M1's finger width. Everything else, including the DC-coupled stage 2, stayed as in the first build. Figures are from the schematic at the code where the static form of the crossing changes sign. The worst S11 is over the four corners, except for 80 and 100 fingers, which ran at ss_125_1v62 and ff_m40_1v98 only.

## Result

| Cin units | M1 fingers | NF at ss_125_1v62 (dB) | S11 at ss_125_1v62 (dB) | Worst S11 (dB) | Gain at ff_m40_1v98 (dB) |
|---|---|---|---|---|---|
| 25 | 40 | 5.22 | -7.03 | -7.03 | 28.16 |
| 6 | 120 | 4.43 | -7.76 | -7.76 | 31.89 |
| 9 | 120 | 4.44 | -7.72 | -7.72 | 32.12 |
| 12 | 120 | 4.48 | -7.55 | -7.55 | 32.23 |
| 9 | 100 | 4.49 | -8.03 | -7.95 | 30.76 |
| 9 | 80 | 4.54 | -8.34 | -8.12 | 27.02 |

Below about 14 pF the series reactance of Cin costs more match than its bottom plate saves, and from 6 to 12 units NF moved by only 0.05 dB, so 9 units (16 pF, 144 fF of plate) are kept. The narrow fingers took the gate resistance share of F - 1 from 0.27 to 0.04 at ss_125_1v62.

The match did not follow: G stayed near 12 mS at ss_125_1v62. The finger width also moved M1's VGS, and with it the current of the DC-coupled M2 (1.9 mA with 80 fingers, 3.6 mA with 100 and 4.4 mA with 120 at ff_m40_1v98), which took the gain at ff_m40_1v98 past 30 dB. That sensitivity is the reason stage 2 was AC-coupled next (see amplifier-nf-attempt-ac-coupled-stage2.md).
