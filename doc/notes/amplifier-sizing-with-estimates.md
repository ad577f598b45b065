# Amplifier sizing with the layout estimates

The core is sized with every layout estimate in the schematic (see amplifier-layout-estimates.md). Stage 2 is AC-coupled and fed from one load unit, so its current is a fixed fraction of the held load current.

## Sizing

| Item | First build | Now |
|---|---|---|
| M1 | W 350 L 0.15, 40 fingers of 8.75 um | W 504 L 0.15, 144 fingers of 3.5 um |
| Gate resistance, source strap (estimates) | none | 1.18 ohm, 0.2 ohm |
| Mr and its copy in gm_cal | W 43.75, 5 fingers | W 63, 18 fingers of 3.5 um |
| Rgm (eight strips, w 5.73) | l 9.712, 77.9 ohm at tt | l 7.6, 62.9 ohm at tt |
| Cin | 150 um square, 45 pF | 3 x 3 units of 30 um, 16 pF |
| Cf, CL (MIM) | 5.5 um, 4 um | 6.5 um, 2 um |
| Rb | w 0.69 l 1.2, about 1.1 kohm | w 1.41 l 0.3, about 350 ohm (drawn as w 2.85 l 1.8, 348 ohm, see layout-resistor-length.md) |
| M2 | W 175, gate on D1 | W 280 in 32 fingers, on a 7.2 pF MIM, 20 kohm gate feed |
| Stage 2 bias | M2 mirrors M1 through D1 | one load unit into a one-finger diode of M2 |
| C2 | 27.5 um | 26.5 um |

## Results

From `signoff sim` of each bench at one corner with --samples 0 (nominal), schematic with estimates, real calibration:

| Corner | Gain (dB) | S11 (dB) | NF (dB) | Code | K min | delta max |
|---|---|---|---|---|---|---|
| tt_27_1v80 | 27.54 | -12.21 | 3.94 | 30 | 17.07 | 0.908 |
| ss_125_1v62 | 26.13 | -11.66 | 5.14 | 31 | 10.45 | 0.920 |
| ss_m40_1v62 | 27.02 | -12.18 | 3.37 | 23 | 11.35 | 0.914 |
| ff_m40_1v98 | 27.58 | -11.21 | 3.04 | 31 | 19.79 | 0.891 |
| ff_125_1v62_high | 23.19 | -9.77 | 5.31 | 26 | | |
| ff_125_1v62_low | 23.39 | -10.87 | 4.77 | 47 | | |
| ss_125_1v62_low | 26.45 | -11.62 | 4.58 | 57 | | |
| ff_m40_1v98_high | 27.83 | -10.92 | 3.31 | 16 | | |
| ss_m40_1v98 | 29.51 | -13.15 | 3.22 | 27 | | |
| tt_125_1v62 | 26.15 | -11.66 | 4.90 | 37 | | |
| tt_m40_1v98 | 28.96 | -12.22 | 3.20 | 25 | | |

The supply power after calibration is 21.23 mW at tt_27_1v80 (power bench), and the two-tone IIP3 there is -6.65 dBm with an IM3 slope of 2.40 (twotone bench). The t0 bench gives replica crossings of 0.7712 (tt_27_1v80), 0.7784 (ss_125_1v62), 0.7746 (ss_m40_1v62) and 0.7651 (ff_m40_1v98).

The input admittance at 2.44 GHz, from .ac at the code where the static form of the crossing changes sign:

| Corner | G (mS) | B (mS) | gm1/gds1 |
|---|---|---|---|
| tt_27_1v80 | 21.6 | 10.2 | 19.2 |
| ss_125_1v62 | 18.1 | 9.9 | 24.3 |
| ss_m40_1v62 | 19.7 | 9.9 | 23.6 |
| ff_m40_1v98 | 24.9 | 11.6 | 15.4 |
| ff_125_1v62_high | 17.0 | 12.1 | 13.6 |
| ff_125_1v62_low | 21.0 | 11.9 | 13.7 |
| ss_125_1v62_low | 22.6 | 11.1 | 24.0 |
| ff_m40_1v98_high | 19.9 | 11.6 | 16.2 |
| ss_m40_1v98 | 22.9 | 9.1 | 23.4 |
| tt_125_1v62 | 19.7 | 10.5 | 19.1 |
| tt_m40_1v98 | 22.6 | 10.3 | 19.3 |

## Misses

NF at ss_125_1v62 is 5.14 dB against the 4.3 dB budget and the specification's 4.5 dB. F - 1 there is 2.30: M1 1.20, M2 0.33, load 0.37, Rb 0.29, gate resistance 0.05. Three attempts on different levers did not close it within the power row (amplifier-nf-attempt-input-capacitance.md, amplifier-nf-attempt-ac-coupled-stage2.md, amplifier-nf-attempt-input-current-density.md), and amplifier-match-against-noise.md gives the trade against the match.

At ff_125_1v62_high, G is 17.0 mS and B 12.1 mS, against 18 and 12. At ss_125_1v62_low the load's main device is 96 mV into triode at code 57 (VSD 0.214 V against a vdsat of 0.310 V), the case that the plan allows to be listed.
