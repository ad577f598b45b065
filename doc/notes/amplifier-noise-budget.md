# Noise budget of the amplifier

The noise figure is set at ss_125_1v62 and at the hot crossings, where the calibration holds gm1 lowest because Rgm is high there, and where every device is at 398 K against a 290 K source. The figures below come from the merged capacitance-only extraction of the drawing of commit 04121d0, by `signoff sim` of the benches named, with the real calibration. NF misses 4.5 dB at ss_125_1v62 and at ff_125_1v62 with high res (see the attempt notes below), and the resistance of the drawing adds 0.51 to 0.54 dB more (`make review-rc`, doc/runs/rc.txt).

## Sizing

| Item | Size | At tt_27_1v80 |
|---|---|---|
| M1 | W 504 L 0.15, 144 fingers of 3.5 um | gm1 97.5 mS at 7.96 mA, code 30 |
| Mr and its copy in gm_cal | W 63 L 0.15, 18 fingers | |
| Rgm | eight strips of res_high_po w 5.73 l 7.6 | 62.9 ohm |
| Load | 64 units of W 40 L 0.5 with a W 4.5 L 0.15 cascode | |
| Cf | 1 um MIM (2 fF) with Cgd1 and 28 fF of G1 to D1 wiring | |
| Rb | res_high_po w 2.85 l 2.4 | 417 ohm (492 ohm at ss_125_1v62) |
| CL | 2 um MIM (8 fF), M2's gate through Cc2 and D1's wiring | |
| Cc2, M2 | 7.2 pF, W 140 L 0.15 in 32 fingers of 4.375 um, 32 load units | 3.3 mA |
| Cin | 16 pF, 3 x 3 units of 30 um | |
| L2, C2 | 2.6 nH at Q 10, 1.0 pF (22.5 um) | peak 2.459 GHz |

Supply power after calibration is 21.16 mW at tt_27_1v80 (power bench, CI of commit 9fae738).

## Why L 0.15

The channel noise of nfet_01v8 in the kit's model rises with length in this range. On the schematic at an earlier sizing (W 420 um at 7 mA), gamma was 1.52 at L 0.15 and 1.87 at L 0.18 at tt_27_1v80, and 1.78 against 2.10 at ss_125_1v62, with gm within 4% (amplifier-nf-attempt-input-length.md). The shorter device also needs 40 to 50 mV less VGS at the same current, which the load's headroom uses. The cost is gds1 and a wider spread of the replica's T0 over the corners.

## Where G comes from

M1's stage gain from G1 to D1, A = -gm1 Z(D1), is 4.1 to 5.9 at 113 to 129 degrees, because D1 is mostly capacitive. Rb's current is then (1 - A) times its own conductance: its real part gives G of 2.9 to 4.8 times 1/Rb, and its imaginary part an inductive B that cancels much of the gate's. The feedback capacitance (the MIM, Cgd1 and the wiring) gives G near gm1 Cf / (Cf + CL) and adds to B. The split comes from the match_split bench (`signoff sim ... match_split`), which takes Rb's current from the voltage across its head:

| Corner | Code | gm1 (mS) | Rb (ohm) | G (mS) | From Rb (mS) | From the capacitive feedback (mS) | Cf / (Cf + CL) | B (mS) | B from Rb (mS) | A |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27_1v80 | 30 | 97.5 | 417 | 18.5 | 9.3 | 9.2 | 0.094 | 9.2 | -10.3 | 5.40 at 120 deg |
| ss_125_1v62 | 31 | 82.9 | 492 | 14.6 | 6.0 | 8.6 | 0.104 | 8.8 | -8.2 | 4.68 at 113 deg |
| ss_m40_1v62 | 23 | 87.3 | 461 | 16.3 | 6.9 | 9.3 | 0.107 | 8.4 | -9.5 | 5.11 at 113 deg |
| ff_m40_1v98 | 31 | 116.7 | 352 | 21.9 | 13.7 | 8.2 | 0.070 | 10.9 | -11.1 | 5.79 at 129 deg |
| ff_125_1v62_high | 26 | 77.8 | 496 | 13.5 | 6.2 | 7.3 | 0.094 | 11.1 | -6.5 | 4.05 at 120 deg |
| ff_125_1v62_low | 46 | 105.0 | 375 | 17.8 | 10.9 | 6.9 | 0.065 | 11.4 | -8.7 | 4.79 at 129 deg |
| ss_125_1v62_low | 57 | 107.8 | 372 | 19.7 | 12.1 | 7.7 | 0.071 | 10.2 | -10.4 | 5.51 at 127 deg |
| ff_m40_1v98_high | 16 | 86.9 | 465 | 16.3 | 7.5 | 8.8 | 0.102 | 10.4 | -8.4 | 4.87 at 119 deg |
| ss_m40_1v98 | 27 | 102.2 | 406 | 19.9 | 9.8 | 10.1 | 0.099 | 7.8 | -11.9 | 5.92 at 117 deg |
| tt_125_1v62 | 37 | 92.6 | 435 | 16.5 | 8.2 | 8.3 | 0.090 | 9.8 | -8.9 | 4.89 at 120 deg |
| tt_m40_1v98 | 25 | 101.2 | 408 | 19.5 | 10.0 | 9.5 | 0.094 | 9.2 | -10.9 | 5.68 at 120 deg |

The Cf / (Cf + CL) column is the capacitive share over gm1. Rb gives 38 to 63% of G, the larger part at the low-res corners, so G follows the poly's corner and temperature. The capacitive part stays near 6.9 to 10.1 mS.

## Shares of F - 1

From .noise at the held code (rf_split bench, `signoff sim ... rf_split`), with the source at 290 K. The instance names are those of the extraction.

| Share | tt_27_1v80 | ss_125_1v62 | ss_m40_1v62 | ff_m40_1v98 |
|---|---|---|---|---|
| M1 (x1) | 0.631 | 1.048 | 0.517 | 0.406 |
| M2 (x6) | 0.158 | 0.263 | 0.126 | 0.107 |
| Load main device (x0) | 0.183 | 0.220 | 0.124 | 0.137 |
| Load cascode (x3) | 0.049 | 0.100 | 0.051 | 0.026 |
| Rb (x20) | 0.193 | 0.230 | 0.141 | 0.168 |
| M3 (x2) | 0.003 | 0.006 | 0.003 | 0.003 |
| Tank, mixer and the rest | 0.018 | 0.031 | 0.015 | 0.013 |
| F - 1 | 1.236 | 1.898 | 0.977 | 0.858 |
| NF (dB) | 3.50 | 4.62 | 2.96 | 2.69 |

M1's share at ss_125_1v62 is about 1.8 times the floor (T/T0) gamma Gs / gm1 of 0.58 that the design review gives for this gm1 (section Review of the drawn core), because its drain noise reaches the input through the whole admittance at G1: the source, Rb and the susceptance of Cgs1, Cin's bottom plate and the gate wiring. A longer Rb lowers both its own share and that factor, but the match then loses conductance, and a larger Cf adds susceptance at G1 and lowers A, which raises M2's share. More gm1 costs power that the power row does not have and codes that the DAC range does not have at ss_125_1v62_low (code 57 of 59 allowed).

## Attempts on the drawn core

| Note | Lever | NF at ss_125_1v62 (dB) |
|---|---|---|
| amplifier-nf-attempt-drawn-feedback.md | Cf MIM and Rb, first drawing | 5.07 |
| amplifier-nf-attempt-drawn-rgm.md | gm1 through Rgm, stage 2 current traded, first drawing | 5.04 |
| amplifier-nf-attempt-drawn-input-width.md | M1 width at the same current, redrawn core | 4.84 |
| amplifier-nf-attempt-drawn-stage2-width.md | M2 width at the same current and a longer Rb, redrawn core | 4.62, with the finger merge corrected |

The earlier attempts (amplifier-nf-attempt-*.md without "drawn") were made on the schematic at earlier sizings. The design keeps the best point that holds S11 at -9 dB at the corners and -8.5 dB at the crossings, and B under 12 mS: NF 4.62 dB at ss_125_1v62 on the capacitance-only extraction and 5.16 dB on the resistance extraction, so the nf rows stay pending.

## Results

At the held code, from the CI run of commit 9fae738 at the four corners (rf, stability) and at the ff_125_1v62 crossings, and from `signoff sim signoff/crossings.toml rf` on the same drawing at the other crossings:

| Corner | Code | Gain (dB) | Lowest gain in band (dB) | Peak (GHz) | S11 (dB) | NF (dB) | K | \|delta\| |
|---|---|---|---|---|---|---|---|---|
| tt_27_1v80 | 30 | 29.40 | 29.14 | 2.459 | -12.40 | 3.50 | 16.06 | 0.916 |
| ss_125_1v62 | 31 | 26.02 | 25.40 | 2.339 | -10.54 | 4.62 | 11.52 | 0.938 |
| ss_m40_1v62 | 23 | 27.18 | 26.42 | 2.324 | -11.95 | 2.96 | 12.23 | 0.924 |
| ff_m40_1v98 | 31 | 29.39 | 28.61 | 2.603 | -11.69 | 2.69 | 19.14 | 0.901 |
| ff_125_1v62_high | 26 | 23.19 | 22.65 | 2.349 | -8.63 | 4.84 | | |
| ff_125_1v62_low | 46 | 25.09 | 24.44 | 2.623 | -10.51 | 4.36 | | |
| ss_125_1v62_low | 57 | 28.03 | 27.35 | 2.609 | -12.03 | 4.10 | | |
| ff_m40_1v98_high | 16 | 27.42 | 26.58 | 2.327 | -10.56 | 2.92 | | |
| ss_m40_1v98 | 27 | 31.19 | 30.95 | 2.452 | -14.21 | 2.81 | | |
| tt_125_1v62 | 37 | 27.73 | 27.44 | 2.468 | -11.10 | 4.41 | | |
| tt_m40_1v98 | 25 | 30.48 | 30.21 | 2.455 | -12.80 | 2.81 | | |

K and |delta| are over 10 MHz to 20 GHz at codes 0 and 63. Over five mismatch samples in CI, NF reached 4.65 dB at ss_125_1v62 and 2.71 dB at ff_m40_1v98, and S11 -10.44 and -11.61 dB. The transistor two-tone at -35 dBm a tone gives IIP3 of -12.21 dBm at tt_27_1v80 (CI) and -11.91, -12.27 and -10.87 dBm at ss_125_1v62, ss_m40_1v62 and ff_m40_1v98 (`signoff sim ... twotone`), and the model -13.51 dBm at ss_125_1v62, its lowest (CI). Against the first drawing, about 3 dB more gain and the narrower M2 cost 5.7 dB of transistor IIP3 at tt_27_1v80.
