# bowcap datasheet

bowcap is a 2.4 GHz low-noise amplifier hard macro on SKY130 with a capacitive-feedback input match, a tuned cascode second stage into passive-mixer switches, and a start-up calibration that holds the first stage's gm over supply, temperature and process. Ports and the calibration sequence are in the README.

Every figure below comes from the schematic netlist (transistors with junction areas and estimated wire loads), with the kit's models at the corner named. No extracted figure exists yet: lna_core has no layout, so the extracted columns of this datasheet are empty and the rows that the specification holds on the extracted core (gain, S11, NF) are met on the schematic only.

## Conditions

| Corner | Process | VDD | Temperature | res_high_po, MIM |
|---|---|---|---|---|
| tt_27_1v80 | tt | 1.80 V | 27 C | typical |
| ss_125_1v62 | ss | 1.62 V | 125 C | high |
| ss_m40_1v62 | ss | 1.62 V | -40 C | high |
| ff_m40_1v98 | ff | 1.98 V | -40 C | low |

The source is 50 ohm at 290 K, IREF is 10 uA, the supply reaches the macro through 1 nH and 0.5 ohm, the tank inductor is 2 nH with a Q of 10, and MIX carries two nfet_01v8 switches (W 10 um, L 0.15 um) held on into 2 kohm and 0.2 pF each. Gain is the voltage gain from RFIN to MIX, and S11 is taken with port 2 open, from the input admittance of the two-port that contains the mixer load.

## After calibration

From `signoff run signoff/bowcap.toml` (the CI run), schematic:

| Figure | tt_27_1v80 | ss_125_1v62 | ss_m40_1v62 | ff_m40_1v98 | Limit |
|---|---|---|---|---|---|
| voltage gain at 2.44 GHz (dB) | 29.40 | 26.52 | 27.72 | 28.38 | at least 20 |
| worst S11, 2.40 to 2.48 GHz (dB) | -9.83 | -9.76 | -10.47 | -9.73 | at most -8 (stretch -12) |
| NF at 2.44 GHz (dB) | 2.94 | 4.10 | 2.54 | 2.09 | at most 4.5 (stretch 3.5) |
| held code in the rf bench | 26 | 25 | 14 | 13 | 0 to 63 |
| Rollett K, least from 10 MHz to 20 GHz, codes 0 and 63 | 13.4 | 8.39 | 8.08 | 14.8 | above 1 |
| \|delta\|, greatest, codes 0 and 63 | 0.859 | 0.859 | 0.858 | 0.855 | below 1 |
| supply power, RF off (mW) | 20.54 | | | | at most 22, tt only |
| IIP3, tones at 2.43 and 2.45 GHz, transistor two-tone run (dBm) | -12.33 | | | | at least -15 |
| whole macro after a 1 us ramp: gain of a 2.44 GHz tone (dB) | 29.40 | 26.42 | 27.61 | 28.47 | at least 20 |
| whole macro after a 10 us ramp (dB) | 29.40 | | | | at least 20 (project row) |
| start-up: bias and first stage within 1% (ns after the ramp) | 348 | 406 | 320 | 256 | at most 1000 |

The IIP3 run uses -35 dBm a tone. Runs 3 and 6 dB lower gave -12.69 and -13.13 dBm, so the slope is close to, but not exactly, 3 at these levels (doc/notes/amplifier-noise-budget.md has the runs).

## At the midscale code, without calibration

From `make review-midscale` (doc/runs/midscale.txt), schematic. The code is held at 32 with HALF low, as after reset.

| Figure | tt_27_1v80 | ss_125_1v62 | ss_m40_1v62 | ff_m40_1v98 |
|---|---|---|---|---|
| voltage gain at 2.44 GHz (dB) | 30.20 | 27.34 | 30.90 | 31.55 |
| worst S11, 2.40 to 2.48 GHz (dB) | -9.79 | -9.75 | -10.38 | -8.80 |
| NF at 2.44 GHz (dB) | 2.83 | 3.92 | 2.13 | 1.79 |
| IIP3, transistor two-tone run (dBm) | -12.83 | | | |
| supply power, RF off (mW) | 22.56 | | | |

Code 32 is above the code that the calibration holds at every corner (26, 25, 14 and 13 in the rf bench), so the current at midscale is higher at all four. Gain is higher and NF lower at every corner, ss_125_1v62 included (27.34 against 26.52 dB, 3.92 against 4.10 dB), and S11 at ff_m40_1v98 is 0.9 dB worse. The power at midscale is above the 22 mW that the specification allows after calibration.

## Calibration

| Figure | tt_27_1v80 | ss_125_1v62 | ss_m40_1v62 | ff_m40_1v98 | Limit |
|---|---|---|---|---|---|
| cycles of the 16 MHz clock from EN to done | 44 | 44 | 44 | 44 | at most 80 |
| gm(Mr) Rgm against T0, 20 samples (%) | -0.55 to +0.75 | +0.06 to +2.80 | -1.34 to +0.63 | -4.82 to -1.66 | within 6 |
| held code over the 20 samples | 23 to 28 | 22 to 27 | 11 to 15 | 10 to 14 | 0 to 63 |

T0, the crossing of gm(Mr) Rgm at the typical corner, is 0.7856 (t0 bench, `make review-t0`). The error is gm of the replica from the simulator times Rgm from its own voltage and current, against T0, at the held code with CALEN high and STEP low, over 20 seeded mismatch samples at each corner.

## Curves

![Input match and gain against frequency at the four corners](plots/rf_corners.png)

![Rollett K from 10 MHz to 20 GHz at codes 0 and 63](plots/stability.png)

Both plots are drawn by doc/plots/make_plots.py from the Touchstone files of the CI run.

## Known misses

The stretch rows are missed: S11 is -9.73 dB at worst against -12 dB, and NF is 4.10 dB at ss_125_1v62 against 3.5 dB. The real-number model, and so the model's IIP3 at every corner and its agreement with the transistors, are not built yet. The signoff/pending list names every open item.
