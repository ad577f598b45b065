# NF attempt: capacitor on the load's cascode source

## What was tried

At 2.44 GHz the load's main device sends its noise current into S1, where it divides between the cascode and the capacitance of S1. A MIM from S1 to VDD was added to shunt more of it. The design was M1 W 350 L 0.15 with M2 W 175, L2 2.5 nH and Cf 6 um, CL 4 um, Rb 1.5 um, at the code where the static form of the crossing changes sign.

## Result

| MIM on S1 | NF at ss_125_1v62 (dB) | Main device share | Cascode share | Worst S11 (dB) |
|---|---|---|---|---|
| none | 3.98 | 0.185 | 0.065 | -9.37 |
| 1.8 pF | 4.03 | 0.103 | 0.154 | -8.42 |
| 5 pF | 4.04 | 0.038 | 0.221 | -7.42 |
| 9.8 pF | 4.03 | 0.014 | 0.245 | -6.93 |

The capacitor removes the main device's noise, but the cascode's source is then held at RF and its own noise reaches D1 unattenuated, so the sum does not fall. The cascode's output conductance at RF also rises, which costs up to 2.4 dB of S11. No capacitor is used on S1.
