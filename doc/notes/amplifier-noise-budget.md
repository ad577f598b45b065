# Noise budget of the amplifier

The noise figure is set at ss_125_1v62 and at the hot crossings, where the calibration holds gm1 lowest because Rgm is high there, and where every device is at 398 K against a 290 K source. The figures below come from the merged capacitance-only extraction of the redrawn core (commit 14f5087), with the Cf MIM and C2 changed to the sizes in cells/lna_core.spice in a copy of that netlist until the drawing follows them, and with L2 at 2.6 nH. Each was made by `signoff sim` on a private copy of signoff/bowcap.toml or signoff/crossings.toml whose lna_core points at that copy, with the real calibration. NF misses 4.5 dB at ss_125_1v62 and at three hot crossings (see the attempt notes below), and the resistance of the drawing is not in these figures.

## Sizing

| Item | Size | At tt_27_1v80 |
|---|---|---|
| M1 | W 504 L 0.15, 144 fingers of 3.5 um | gm1 97.5 mS at 7.96 mA, code 30 |
| Mr and its copy in gm_cal | W 63 L 0.15, 18 fingers | |
| Rgm | eight strips of res_high_po w 5.73 l 7.6 | 62.9 ohm |
| Load | 64 units of W 40 L 0.5 with a W 4.5 L 0.15 cascode | |
| Cf | 1 um MIM (2 fF) with Cgd1 and 28 fF of G1 to D1 wiring | |
| Rb | res_high_po w 2.85 l 1.8 | 348 ohm (410 ohm at ss_125_1v62) |
| CL | 2 um MIM (8 fF), M2's gate through Cc2 and D1's wiring | |
| Cc2, M2 | 7.2 pF, W 280 L 0.15 in 64 fingers, 32 load units | 3.29 mA |
| Cin | 16 pF, 3 x 3 units of 30 um | |
| L2, C2 | 2.6 nH at Q 10, 0.99 pF (22.2 um) | peak 2.463 GHz |

Supply power after calibration is 21.20 mW at tt_27_1v80 (power bench).

## Why L 0.15

The channel noise of nfet_01v8 in the kit's model rises with length in this range. On the schematic at an earlier sizing (W 420 um at 7 mA), gamma was 1.52 at L 0.15 and 1.87 at L 0.18 at tt_27_1v80, and 1.78 against 2.10 at ss_125_1v62, with gm within 4% (amplifier-nf-attempt-input-length.md). The shorter device also needs 40 to 50 mV less VGS at the same current, which the load's headroom uses. The cost is gds1 and a wider spread of the replica's T0 over the corners.

## Where G comes from

M1's stage gain from G1 to D1, A = -gm1 Z(D1), is 3.4 to 4.9 at 112 to 127 degrees, because D1 is mostly capacitive. Rb's current is then (1 - A) times its own conductance: its real part gives G of 2.5 to 4 times 1/Rb, and its imaginary part an inductive B that cancels much of the gate's. The feedback capacitance (the MIM, Cgd1 and the wiring) gives G near gm1 Cf / (Cf + CL) and adds to B. The split comes from the match_split bench (`signoff sim ... match_split`), which takes Rb's current from the voltage across its head:

| Corner | Code | gm1 (mS) | Rb (ohm) | G (mS) | From Rb (mS) | From the capacitive feedback (mS) | Cf / (Cf + CL) | B (mS) | B from Rb (mS) | A |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27_1v80 | 30 | 97.5 | 348 | 17.1 | 9.2 | 7.9 | 0.081 | 7.9 | -10.4 | 4.44 at 117 deg |
| ss_125_1v62 | 31 | 83.0 | 410 | 13.5 | 6.2 | 7.3 | 0.088 | 8.3 | -8.2 | 3.86 at 112 deg |
| ss_m40_1v62 | 23 | 87.5 | 386 | 14.8 | 7.0 | 7.8 | 0.090 | 7.7 | -9.4 | 4.15 at 112 deg |
| ff_m40_1v98 | 31 | 116.6 | 295 | 21.4 | 13.9 | 7.5 | 0.064 | 8.8 | -11.9 | 4.94 at 126 deg |
| ff_125_1v62_high | 26 | 77.6 | 413 | 12.8 | 6.4 | 6.4 | 0.083 | 10.2 | -6.8 | 3.41 at 118 deg |
| ff_125_1v62_low | 47 | 106.0 | 313 | 17.8 | 11.5 | 6.3 | 0.060 | 9.9 | -9.4 | 4.19 at 127 deg |
| ss_125_1v62_low | 57 | 108.1 | 310 | 19.1 | 12.2 | 6.9 | 0.064 | 8.4 | -11.0 | 4.65 at 124 deg |
| ff_m40_1v98_high | 16 | 86.7 | 389 | 15.2 | 7.5 | 7.7 | 0.089 | 9.3 | -8.6 | 4.04 at 117 deg |
| ss_m40_1v98 | 27 | 102.4 | 340 | 18.1 | 9.5 | 8.5 | 0.083 | 6.7 | -11.8 | 4.79 at 115 deg |
| tt_125_1v62 | 37 | 92.6 | 363 | 15.6 | 8.4 | 7.3 | 0.078 | 8.6 | -9.2 | 4.09 at 118 deg |
| tt_m40_1v98 | 25 | 101.2 | 342 | 18.1 | 9.8 | 8.2 | 0.081 | 7.8 | -11.1 | 4.66 at 118 deg |

The Cf / (Cf + CL) column is the capacitive share over gm1. Rb gives 46 to 65% of G, the larger part at the low-res corners, so G follows the poly's corner and temperature. The capacitive part stays near 6.3 to 8.5 mS.

## Shares of F - 1

From .noise at the held code (rf_split bench, `signoff sim ... rf_split`), with the source at 290 K. The instance names are those of the extraction.

| Share | tt_27_1v80 | ss_125_1v62 | ss_m40_1v62 | ff_m40_1v98 |
|---|---|---|---|---|
| M1 (x2) | 0.702 | 1.150 | 0.577 | 0.457 |
| M2 (x3) | 0.159 | 0.266 | 0.128 | 0.101 |
| Load main device (x0) | 0.191 | 0.229 | 0.128 | 0.144 |
| Load cascode (x4) | 0.045 | 0.089 | 0.046 | 0.025 |
| Rb (x40) | 0.234 | 0.279 | 0.170 | 0.203 |
| M3 (x14) | 0.006 | 0.011 | 0.006 | 0.004 |
| Tank, mixer and the rest | 0.016 | 0.027 | 0.013 | 0.012 |
| F - 1 | 1.353 | 2.051 | 1.069 | 0.945 |
| NF (dB) | 3.72 | 4.84 | 3.16 | 2.89 |

M1's share at ss_125_1v62 is about twice the floor (T/T0) gamma Gs / gm1 of 0.58 that the design review gives for this gm1 (section Review of the drawn core), because its drain noise reaches the input through the whole admittance at G1: the source, Rb and the susceptance of Cgs1, Cin's bottom plate and the gate wiring. A longer Rb lowers both its own share and that factor, but the match then loses conductance, and a larger Cf adds susceptance at G1 and lowers A, which raises M2's share. More gm1 costs power that the power row does not have and codes that the DAC range does not have at ss_125_1v62_low (code 57 of 59 allowed).

## Attempts on the drawn core

| Note | Lever | NF at ss_125_1v62 (dB) |
|---|---|---|
| amplifier-nf-attempt-drawn-feedback.md | Cf MIM and Rb, first drawing | 5.07 |
| amplifier-nf-attempt-drawn-rgm.md | gm1 through Rgm, stage 2 current traded, first drawing | 5.04 |
| amplifier-nf-attempt-drawn-input-width.md | M1 width at the same current, redrawn core | 4.84 |

The earlier attempts (amplifier-nf-attempt-*.md without "drawn") were made on the schematic at earlier sizings. The design keeps the best point that holds S11 at -9 dB at the corners and -8.5 dB at the crossings, and B under 12 mS: NF 4.84 dB at ss_125_1v62 against the 4.35 dB that leaves room for the resistance of the drawing, so the nf rows stay pending.

## Results

At the held code, from `signoff sim` of rf and stability at the corners and crossings, and of power at tt_27_1v80:

| Corner | Code | Gain (dB) | Lowest gain in band (dB) | Peak (GHz) | S11 (dB) | NF (dB) | K | \|delta\| |
|---|---|---|---|---|---|---|---|---|
| tt_27_1v80 | 30 | 29.37 | 29.10 | 2.463 | -12.79 | 3.72 | 13.68 | 0.907 |
| ss_125_1v62 | 31 | 26.54 | 25.99 | 2.349 | -10.10 | 4.84 | 9.22 | 0.920 |
| ss_m40_1v62 | 23 | 27.46 | 26.75 | 2.335 | -11.40 | 3.16 | 10.18 | 0.913 |
| ff_m40_1v98 | 31 | 29.65 | 28.91 | 2.606 | -13.32 | 2.89 | 16.74 | 0.891 |
| ff_125_1v62_high | 26 | 23.22 | 22.74 | 2.355 | -8.66 | 5.02 | 14.08 | 0.920 |
| ff_125_1v62_low | 47 | 25.44 | 24.83 | 2.621 | -11.59 | 4.56 | 16.40 | 0.903 |
| ss_125_1v62_low | 57 | 29.27 | 28.62 | 2.609 | -13.33 | 4.36 | 10.28 | 0.904 |
| ff_m40_1v98_high | 16 | 27.72 | 26.95 | 2.337 | -10.65 | 3.09 | 13.94 | 0.914 |
| ss_m40_1v98 | 27 | 31.36 | 31.09 | 2.459 | -14.55 | 3.02 | 13.40 | 0.904 |
| tt_125_1v62 | 37 | 27.86 | 27.57 | 2.472 | -11.35 | 4.64 | 10.86 | 0.912 |
| tt_m40_1v98 | 25 | 30.43 | 30.14 | 2.461 | -13.46 | 3.01 | 14.64 | 0.905 |

K and |delta| are over 10 MHz to 20 GHz at codes 0 and 63. Over five mismatch samples, NF reached 4.87 dB at ss_125_1v62 and 2.88 dB at ff_m40_1v98, and S11 -9.90 and -13.02 dB. The transistor two-tone at -35 dBm a tone gave IIP3 of -10.47 dBm at tt_27_1v80, -11.70 at ss_125_1v62, -11.63 at ss_m40_1v62 and -8.03 at ff_m40_1v98, and the model -13.95 dBm at ss_125_1v62, its lowest: the 2 dB of extra gain moved IIP3 down by 2.4 to 4 dB against the first drawing.
