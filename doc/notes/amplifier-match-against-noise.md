# Match against noise at ss_125_1v62

With the layout estimates, M1 near W 500 needs a real feedback conductance to bring B under 12 mS. Rb provides it, and it costs NF twice: its own noise, and the factor (1 + Rs/Rb) squared on M1's share. Cf lifts G with no noise, but it adds susceptance and lowers the stage 1 gain, so the noise of M2 grows.

The sweep below holds M1 W 490 in 140 fingers, Rgm strips l 7.75 (21.0 mW at tt_27_1v80), M2 W 262.5 AC-coupled and C2 27 um, and moves Rb and Cf. Figures are from the schematic at the code where the static form of the crossing changes sign.

| Cf side (um) | Rb (w, l) | G / B at ss_125_1v62 (mS) | S11 at ss_125_1v62 (dB) | B at ff_m40_1v98 (mS) | S11 at ff_m40_1v98 (dB) | NF at ss_125_1v62 (dB) |
|---|---|---|---|---|---|---|
| 5 | 0.69, 1.0 | 13.1 / 13.0 | -7.60 | 15.9 | -7.58 | 4.44 |
| 5 | 0.69, 0.5 | 13.7 / 12.1 | -8.29 | 14.8 | -8.48 | 4.56 |
| 5 | 1.41, 0.8 | 15.4 / 10.0 | -10.34 | 12.0 | -10.94 | 4.87 |
| 6 | 1.41, 0.8 | 16.5 / 11.0 | -10.27 | 13.1 | -10.31 | 4.96 |
| 6 | 1.41, 0.35 | 17.9 / 9.5 | -11.88 | 11.5 | -11.30 | 5.20 |
| 6 | 1.41, 0.3 | 18.1 / 9.3 | -12.13 | 11.3 | -11.40 | 5.24 |

No point meets both the binding rows at ss_125_1v62 (NF at most 4.5 dB and S11 at most -8 dB) with room at ff_m40_1v98. Holding G at 18 mS or more at ss_125_1v62 costs about 0.35 dB of NF against the point that only holds B under 12 mS (Rb w 1.41 l 0.8). The core keeps G at 18 mS, Cf 6.5 um and Rb w 1.41 l 0.3.
