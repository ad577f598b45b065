# NF attempt: wider load cascode

## What was tried

The load cascode was widened from 4 to 6 um a unit, to free headroom for a lower-gm/Id main device. The design was M1 W 350 L 0.15 with M2 W 175, L2 2.5 nH, Cf 6 um, CL 4 um and Rb 1.5 um, at the code where the static form of the crossing changes sign.

## Result

| Cascode a unit | Main device W a unit | NF at ss_125_1v62 (dB) | Main device share | Worst S11 (dB) |
|---|---|---|---|---|
| W 4 | 32 | 3.98 | 0.185 | -9.37 |
| W 6 | 32 | 4.13 | 0.281 | -9.43 |
| W 6 | 24 | 4.09 | 0.266 | -9.58 |
| W 4 | 24 | 3.93 | 0.177 | -9.51 |

A wider cascode has more gm against the capacitance of S1, so a larger part of the main device's noise reaches D1. The narrower main device alone changed the noise little. The cascode is held at 4.5 um, wide enough for the headroom at the highest code (see amplifier-headroom.md).
