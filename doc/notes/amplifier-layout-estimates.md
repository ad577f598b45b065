# Layout estimates in the core schematic

lna_core carries the parasitics that the drawn core will add, each on a line whose comment says estimate, until the core is drawn and extracted.

| Estimate | Value | Where |
|---|---|---|
| met3 bottom plate of every MIM | 12.37 aF/um2 of area and 40.99 aF/um over the perimeter of every unit, units at most 30 um square | from the MIM's second terminal to VSS |
| wiring | 30 fF on G1, 50 fF on D1, 50 fF on TANK, 30 fF on MIX | node to VSS |
| M1 gate | (48.2 ohm/sq x Wf / (12 L) + 152 ohm / 2) / fingers | series with the gate |
| M1 source strap | 0.2 ohm | series with the source |

Every bypass and decap MIM has its top plate on the node it holds and its bottom plate on VDD or VSS, so only Cin, Cf, the stage 2 coupling MIM, the mixer coupling MIM and the damped decap sections add a plate to a signal or internal node. Cf has its bottom plate on D1, which keeps it off the input. Cin's plate stays on G1 either way round, because RFIN and G1 are one node at 2.44 GHz.

## Effect on the first build

The first build's sizes (M1 40 fingers of 8.75 um, Cin 45 pF as 25 units of 30 um) with the estimates added, at the code where the static form of the crossing changes sign, from the schematic (operating point, .ac and .noise of the macro, as in the zin review deck):

| Corner | G (mS) | B (mS) | S11 (dB) | Gain (dB) | NF (dB) |
|---|---|---|---|---|---|
| tt_27_1v80 | 14.1 | 14.7 | -7.39 | 28.76 | 3.94 |
| ss_125_1v62 | 12.7 | 13.8 | -7.03 | 25.28 | 5.22 |
| ss_m40_1v62 | 13.7 | 13.8 | -7.54 | 26.32 | 3.43 |
| ff_m40_1v98 | 15.3 | 15.3 | -7.58 | 28.16 | 2.94 |

At ss_125_1v62, F - 1 was 2.33: M1 1.28, load 0.40, gate resistance (7.8 ohm) 0.27, M2 0.23, Rb 0.10. The same deck without the estimates gave the first build's figures (S11 -9.76 dB and NF 4.10 dB at ss_125_1v62).
