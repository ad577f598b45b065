# NF attempt on the drawn core: feedback capacitor and Rb

## What was tried

On the first drawing of lna_core (the merged capacitance-only extraction of commit 5498a68), the Cf MIM was cut from 6.5 um to 1, 2 and 3 um and Rb's length was moved between 1.4 and 2.2 um (w 2.85). The changes were made in a copy of the merged extraction, with the Cf bottom plate on D1 scaled by its area and perimeter. The tank was centred at the same time (L2 2.5 nH, C2 23.2 um, peak near 2.46 GHz at tt_27_1v80). Everything else kept its drawn size.

The scan ran the rf bench's S-parameter and noise decks at the code the calibration held on the drawn core. The chosen point was then run with `signoff sim ... rf stability` and `power` on a private copy of signoff/bowcap.toml and signoff/crossings.toml whose lna_core points at the edited netlist, with the real calibration.

## Result

Scan, worst figures over the four corners and the seven crossings (the NF at the crossings is worst at ff_125_1v62_high):

| Cf (um) | Rb l (um) | NF at ss_125_1v62 (dB) | NF at ff_125_1v62_high (dB) | Worst S11, corners (dB) | Worst S11, crossings (dB) | Largest B (mS) |
|---|---|---|---|---|---|---|
| 6.5 | 1.8 | 5.35 | 5.57 | -9.55 | -8.19 | 14.5 |
| 1 | 1.4 | 5.16 | 5.35 | -10.82 | -9.17 | 10.7 |
| 1 | 1.6 | 5.07 | 5.26 | -10.22 | -8.72 | 11.1 |
| 1 | 1.8 | 5.00 | 5.19 | -9.73 | -8.33 | 11.4 |
| 1 | 2.2 | 4.89 | 5.07 | -8.96 | -7.73 | 12.0 |
| 2 | 1.8 | 5.03 | 5.22 | -9.75 | -8.34 | 11.7 |
| 3 | 1.8 | 5.07 | 5.26 | -9.77 | -8.35 | 12.1 |

The first row is the drawn design with its tank peaking at 2.515 GHz. Cf at 1 um and Rb at l 1.6 um, with the real calibration:

| Corner | Code | Gain (dB) | S11 (dB) | NF (dB) | G / B (mS) | K, \|delta\| |
|---|---|---|---|---|---|---|
| tt_27_1v80 | 30 | 28.49 | -12.51 | 3.90 | 18.2 / 8.9 | 15.03, 0.907 |
| ss_125_1v62 | 31 | 25.79 | -10.22 | 5.07 | 14.5 / 9.2 | 10.12, 0.926 |
| ss_m40_1v62 | 23 | 26.54 | -11.40 | 3.33 | 15.8 / 8.7 | 10.85, 0.914 |
| ff_m40_1v98 | 31 | 29.65 | -12.50 | 3.03 | 22.5 / 9.9 | 16.32, 0.894 |
| ff_125_1v62_high | 26 | 22.76 | -8.72 | 5.26 | 13.7 / 11.1 | |
| ff_125_1v62_low | 46 | 24.97 | -11.20 | 4.81 | 18.8 / 10.8 | |
| tt_125_1v62 | 37 | 27.05 | -11.26 | 4.86 | 16.7 / 9.6 | |

Supply power at tt_27_1v80 was 21.23 mW. A smaller Cf MIM improves NF and S11 together, because it takes susceptance off G1 and capacitance off D1, and Rb's feedback through the near 90-degree stage gain then cancels more of B. A longer Rb lowers NF by about 0.06 dB for each 0.2 um, but the conductance it gives falls with it, and at l 1.8 um S11 at ff_125_1v62_high rises above -8.5 dB. The best point that holds S11 at -9 dB at the corners and -8.5 dB at the crossings gave 5.07 dB at ss_125_1v62, so NF was not closed on this drawing.
