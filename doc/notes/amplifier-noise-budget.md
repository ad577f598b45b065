# Noise budget of the amplifier

The noise figure is set at ss_125_1v62, where the calibration holds gm1 about 15% below its typical value because Rgm is high there, and where every device is at 398 K against a 290 K source. The sizing below meets 4.2 dB at that corner with the real calibration.

## Sizing

| Item | First pass | Now |
|---|---|---|
| M1 | W 280 L 0.18, 40 fingers | W 350 L 0.15, 40 fingers |
| Mr, its copy in gm_cal | W 35 L 0.18 nf 5 | W 43.75 L 0.15 nf 5 |
| Rgm (eight strips, w 5.73) | l 12.88, 100.3 ohm at tt | l 9.712, 77.9 ohm at tt |
| gm1 at tt | 66 mS | 80 mS |
| M2 | W 196 L 0.18 | W 175 L 0.15 |
| Load unit | W 32 L 0.5, cascode W 4 L 0.15 | W 40 L 0.5, cascode W 4.5 L 0.15 |
| Cf, CL (MIM) | 162 fF, 32 fF | 60 fF, 32 fF |
| Rb | 2.2 kohm | 1.1 kohm |
| Cin | 22 pF | 45 pF |
| L2, C2 | 1.5 nH, 2.3 pF | 2 nH, 1.5 pF |
| Supply decap | 48 pF behind 100 ohm sections | 48 pF behind 50 ohm sections, 15 pF undamped |
| DAC unit | 2 uA | 2.35 uA |

The load unit is copied with the same sizes in the bias diode (XMPS, XMPC), the quarter unit (XMQS, one 10 um finger), the two calibration feeds (8 units each) and the preamplifier tail xpt.

## Why L 0.15

The channel noise of nfet_01v8 in the kit's model rises with length in this range. With W 420 um at 7 mA, gamma (drain noise over 4kT gm) is 1.52 at L 0.15 and 1.87 at L 0.18 at tt, and 1.78 against 2.10 at ss_125_1v62, while gm is the same within 4%. L 0.16 and 0.17 fall in between (see amplifier-nf-attempt-input-length.md). The shorter device also needs 40 to 50 mV less VGS at the same current, which the load's headroom uses. The cost is gds1, with gm1/gds1 of 17.7 at tt and 15.6 at ff_m40_1v98 (the plan's floor is 15), and a wider spread of the replica's T0 over the corners.

The t0 review bench gives these crossings for Mr at W 43.75 L 0.15:

| Corner | T0 | Against tt |
|---|---|---|
| tt_27_1v80 | 0.7856 | 0 |
| ss_125_1v62 | 0.8024 | +2.1% |
| ss_m40_1v62 | 0.7842 | -0.2% |
| ff_m40_1v98 | 0.7589 | -3.4% |

The cal bench's T0 must follow the replica, or the cal row reads about 6% low at tt.

## Shares of F - 1

From .noise at the code the real calibration holds (rf bench), with the source at 290 K:

| Share | tt_27_1v80 | ss_125_1v62 | ss_m40_1v62 | ff_m40_1v98 |
|---|---|---|---|---|
| M1 | 0.557 | 0.966 | 0.476 | 0.348 |
| Load (main and cascode) | 0.227 | 0.298 | 0.164 | 0.141 |
| M2 | 0.092 | 0.181 | 0.084 | 0.054 |
| Rb | 0.076 | 0.094 | 0.056 | 0.065 |
| Tank, M3, mixer and the rest | 0.016 | 0.030 | 0.014 | 0.010 |
| F - 1 | 0.967 | 1.569 | 0.795 | 0.618 |
| NF (dB) | 2.94 | 4.10 | 2.54 | 2.09 |

M1's share includes about 6% of flicker noise, which the kit's model still gives at 2.44 GHz for a device this wide.

## Results

`signoff sim` of rf, stability, power, twotone, macro and startup at the four corners, schematic, real calibration:

| Figure | tt_27_1v80 | ss_125_1v62 | ss_m40_1v62 | ff_m40_1v98 |
|---|---|---|---|---|
| rf gain_db | 29.40 | 26.52 | 27.72 | 28.38 |
| rf s11_db | -9.83 | -9.76 | -10.47 | -9.73 |
| rf nf_db | 2.94 | 4.10 | 2.54 | 2.09 |
| rf code | 26 | 25 | 14 | 13 |
| stability k_min | 13.39 | 8.39 | 8.08 | 14.77 |
| stability delta_max | 0.859 | 0.859 | 0.858 | 0.855 |
| macro gain_db | 29.40 | 26.42 | 27.61 | 28.48 |
| startup settle_ns | 348 | 406 | 320 | 256 |

At tt_27_1v80 the supply power is 20.54 mW and the transistor IIP3 is -12.33 dBm at -35 dBm a tone. Runs of the twotone bench outside signoff at lower levels gave:

| Tone level (dBm) | IIP3 (dBm) |
|---|---|
| -35 | -12.33 |
| -38 | -12.69 |
| -41 | -13.13 |

The intercept moves by 0.36 dB for the first 3 dB step, so the third-order slope there is about 2.8.
