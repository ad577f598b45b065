# bowcap datasheet

bowcap is a 2.4 GHz low-noise amplifier hard macro on SKY130 with a capacitive-feedback input match, an AC-coupled tuned cascode second stage into passive-mixer switches, and a start-up calibration that holds the first stage's gm over supply, temperature and process. Ports and the calibration sequence are in the README.

lna_core, the two amplifier stages with their feedback, load and bypass capacitors, is drawn by layout/lna_core.py, checked in Magic and netgen, and every bench simulates its capacitance-only extraction with the fingers and MIM units merged (doc/notes/layout-extraction-merge.md). The bias, DAC, gm_cal, comparator and the buffers are schematics with estimated wire loads. Figures marked "extracted" come from that netlist, and figures marked "schematic" from the schematic of lna_core.

## Conditions

| Corner | Process | VDD | Temperature | res_high_po, MIM |
|---|---|---|---|---|
| tt_27_1v80 | tt | 1.80 V | 27 C | typical |
| ss_125_1v62 | ss | 1.62 V | 125 C | high |
| ss_m40_1v62 | ss | 1.62 V | -40 C | high |
| ff_m40_1v98 | ff | 1.98 V | -40 C | low |

The source is 50 ohm at 290 K, IREF is 10 uA, the supply reaches the macro through 1 nH and 0.5 ohm, the tank inductor is 2 nH with a Q of 10, and MIX carries two nfet_01v8 switches (W 10 um, L 0.15 um) held on into 2 kohm and 0.2 pF each. Gain is the voltage gain from RFIN to MIX, and S11 is taken with port 2 open, from the input admittance of the two-port that contains the mixer load.

## After calibration, extracted core

From `signoff run signoff/bowcap.toml` in `bash .ci/run` on a clean clone of commit 7c57a61:

| Figure | tt_27_1v80 | ss_125_1v62 | ss_m40_1v62 | ff_m40_1v98 | Limit |
|---|---|---|---|---|---|
| voltage gain at 2.44 GHz (dB) | 26.35 | 24.54 | 25.39 | 26.66 | at least 20 |
| worst S11, 2.40 to 2.48 GHz (dB) | -10.30 | -9.55 | -10.14 | -9.89 | at most -8 (stretch -12) |
| NF at 2.44 GHz (dB) | 4.07 | **5.35** | 3.53 | 3.11 | at most 4.5 (stretch 3.5) |
| held code in the rf bench | 30 | 31 | 23 | 31 | 0 to 63 |
| Rollett K, least from 10 MHz to 20 GHz, codes 0 and 63 | 16.4 | 11.3 | 12.2 | 17.1 | above 1 |
| \|delta\|, greatest, codes 0 and 63 | 0.914 | 0.931 | 0.920 | 0.902 | below 1 |
| supply power, RF off (mW) | 21.23 | | | | at most 22, tt only |
| IIP3, tones at 2.43 and 2.45 GHz, -35 dBm a tone, transistor run (dBm) | -6.55 | | | | at least -15 |
| IM3 slope between -41 and -35 dBm a tone | 2.50 | | | | |
| IIP3 from the model at the held code (dBm) | -2.59 | -10.30 | -7.67 | -9.03 | at least -15 |
| model gain less transistor gain, worst of codes 0, 16, 32, 48, 63 (dB) | -0.25 | -0.26 | -0.25 | -0.18 | within 1 |
| model gain at the held code (dB) | 26.13 | 24.33 | 24.93 | 26.61 | |
| model NF at the held code (dB) | 4.08 | 5.36 | 3.56 | 3.10 | |
| whole macro after a 1 us ramp: gain of a 2.44 GHz tone (dB) | 26.41 | 24.45 | 25.28 | 26.80 | at least 20 |
| whole macro after a 10 us ramp (dB) | 26.41 | | | | at least 20 (project row) |
| replica error at the code the macro holds after the ramp (%) | -0.59 | +1.98 | -0.73 | -1.02 | within 6 (project row) |
| start-up: bias and first stage within 1% (ns after the ramp) | 410 | 550 | 548 | 298 | at most 1000 |

The model's rows come from `make model-params` (doc/runs/model.txt), which runs the model bench of the CI configuration at each corner. The other rows come from the CI run.

The NF at ss_125_1v62 misses the specification's 4.5 dB. The extraction has no gate or source resistance, which adds about 0.13 dB more (doc/notes/layout-core-resistance.md), so 5.48 dB is the best figure. Three recorded attempts did not close it (README, signoff/pending). The macro figure at ff_m40_1v98 comes from `signoff sim signoff/bowcap.toml macro --corner ff_m40_1v98` after the fix of its stop time (doc/notes/measure-wrdata-digits.md).

The tank peaks above 2.44 GHz at tt_27_1v80 (near 2.51 GHz) and ff_m40_1v98, and near 2.42 GHz at ss_125_1v62, as the gain curve shows. The centre moves with the MIM corner.

## After calibration, schematic of lna_core

The same benches with the schematic of lna_core in place of its extraction and no layout estimate (`make review-schematic`, doc/runs/schematic.txt):

| Figure | tt_27_1v80 | ss_125_1v62 | ss_m40_1v62 | ff_m40_1v98 | Limit |
|---|---|---|---|---|---|
| voltage gain at 2.44 GHz (dB) | 27.53 | 27.05 | 28.14 | 27.31 | at least 20 |
| worst S11, 2.40 to 2.48 GHz (dB) | -12.90 | -13.21 | -13.54 | -11.19 | at most -8 |
| NF at 2.44 GHz (dB) | 3.59 | **4.70** | 3.06 | 2.77 | at most 4.5 |
| held code | 30 | 31 | 23 | 31 | |
| gm(Mr) Rgm against T0 (%) | -0.59 | +1.98 | -0.73 | -1.02 | within 6 |
| cycles from EN to done | 44 | 44 | 44 | 44 | at most 80 |
| Rollett K, least, codes 0 and 63 | 16.8 | 9.94 | 10.9 | 20.3 | above 1 |
| \|delta\|, greatest, codes 0 and 63 | 0.908 | 0.920 | 0.914 | 0.891 | below 1 |
| IIP3 from the model at the held code (dBm) | -0.39 | -12.34 | -8.53 | -10.78 | at least -15 |
| model gain less transistor gain, worst code (dB) | -0.18 | -0.13 | -0.12 | -0.16 | within 1 |

The extraction costs 0.7 to 2.8 dB of gain, 1.3 to 3.7 dB of S11 and 0.3 to 0.7 dB of NF against the schematic. The NF misses at ss_125_1v62 on the schematic too. The twotone, power, macro and startup benches were not run on the schematic.

## Under mismatch

From the same CI run, 5 seeded samples at each corner, every sample calibrated:

| Figure | ff_m40_1v98 | ss_125_1v62 | Limit |
|---|---|---|---|
| voltage gain (dB) | 25.66 to 27.37 | 24.22 to 24.67 | at least 20 |
| worst S11 (dB) | -9.93 to -9.83 | -9.60 to -9.50 | at most -8 |
| NF (dB) | 3.09 to 3.14 | **5.35 to 5.40** | at most 4.5 |

At tt_27_1v80 over 20 samples (`make review-match-mismatch`, doc/runs/match-mismatch.txt): gain 25.75 to 27.13 dB, S11 -10.47 to -10.19 dB, NF 4.02 to 4.12 dB, held code 28 to 32.

## Crossings of the ranges, extracted core

One nominal run a crossing. The replica error and held code come from `signoff run signoff/crossings.toml` in `make test`, and so do gain, S11 and NF at the two ff_125_1v62 crossings; those three at the other crossings come from `make crossings` (doc/runs/crossings.txt), which gave the same figures at ff_125_1v62:

| Crossing | Gain (dB) | S11 (dB) | NF (dB) | Replica error (%) | Held code |
|---|---|---|---|---|---|
| ff_125_1v62, res and cap high | 21.56 | -8.19 | **5.57** | -4.83 | 26 |
| ff_125_1v62, res and cap low | 22.33 | -9.29 | **4.97** | -2.63 | 46 |
| ss_125_1v62, res and cap low | 25.63 | -10.09 | **4.72** | +5.95 | 57 |
| ff_m40_1v98, res and cap high | 26.09 | -9.27 | 3.43 | -2.40 | 16 |
| ss_m40_1v98 | 28.35 | -11.08 | 3.31 | +1.28 | 27 |
| tt_125_1v62 | 24.97 | -9.70 | **5.07** | +0.29 | 37 |
| tt_m40_1v98 | 27.79 | -10.43 | 3.29 | +0.23 | 25 |

The NF misses at the four hot crossings. doc/runs/crossings.txt (`make crossings`) has every block's shortest bench there. Over 20 mismatch samples at each crossing (`make review-crossing-samples`, doc/runs/crossing-samples.txt) the held codes stay within 14 to 59, and the replica error spans -7.13 to -4.64% at ff_125_1v62 with res and cap high and +3.98 to +7.12% at ss_125_1v62 with them low, outside the 6% that the corners hold. Both come from the drift of the constant-gm crossing there (-5.6% and +5.5%).

## Calibration

From the CI run, 20 seeded mismatch samples at each corner:

| Figure | tt_27_1v80 | ss_125_1v62 | ss_m40_1v62 | ff_m40_1v98 | Limit |
|---|---|---|---|---|---|
| cycles of the 16 MHz clock from EN to done | 44 | 44 | 44 | 44 | at most 80 |
| gm(Mr) Rgm against T0 (%) | -1.51 to +1.00 | -0.04 to +2.35 | -1.43 to +1.59 | -2.25 to +0.20 | within 6 |
| held code over the samples | 28 to 32 | 29 to 32 | 21 to 26 | 29 to 33 | 0 to 63 |

![Held code and replica error over 5 mismatch samples at the four corners, extracted core](plots/calibration.png)

The plot comes from `make review-cal-samples` (doc/runs/cal-samples.txt), 5 samples a corner with their own seeds.

T0 is 0.7717, the midpoint of the replica's crossings at ff_m40_1v98 (0.7651) and ss_125_1v62 (0.7784) in the t0 bench (doc/notes/calibration-t0-midpoint.md). The error is gm of the replica from the simulator times Rgm from its own voltage and current, against T0, at the held code with CALEN high and STEP low.

## Schematic with layout estimates

Before the core was drawn, the schematic carried every MIM bottom plate, the wiring and M1's gate and source resistance as marked estimates. With those, in single runs of each bench (doc/notes/amplifier-sizing-with-estimates.md):

| Figure | tt_27_1v80 | ss_125_1v62 | ss_m40_1v62 | ff_m40_1v98 |
|---|---|---|---|---|
| voltage gain (dB) | 27.54 | 26.13 | 27.02 | 27.58 |
| worst S11 (dB) | -12.21 | -11.66 | -12.18 | -11.21 |
| NF (dB) | 3.94 | 5.14 | 3.37 | 3.04 |

The extracted core has 0.9 to 1.6 dB less gain, 1.3 to 2.1 dB worse S11 and 0.07 to 0.21 dB more NF than those estimates. Where the difference comes from was not broken down.

## At the midscale code, without calibration

From `make review-midscale` (doc/runs/midscale.txt), extracted core. The code is held at 32 with HALF low, as after reset.

| Figure | tt_27_1v80 | ss_125_1v62 | ss_m40_1v62 | ff_m40_1v98 |
|---|---|---|---|---|
| voltage gain at 2.44 GHz (dB) | 26.67 | 24.63 | 27.54 | 26.73 |
| worst S11, 2.40 to 2.48 GHz (dB) | -10.28 | -9.56 | -10.11 | -9.87 |
| NF at 2.44 GHz (dB) | 4.02 | 5.33 | 3.18 | 3.10 |
| IIP3, transistor two-tone run at -35 dBm a tone (dBm) | -6.84 | | | |
| IM3 slope between -41 and -35 dBm a tone | 2.52 | | | |
| supply power, RF off (mW) | 21.88 | | | |
| schematic of lna_core: voltage gain (dB) | 27.83 | 27.14 | 30.18 | 27.37 |
| schematic: worst S11 (dB) | -12.73 | -13.20 | -12.46 | -11.15 |
| schematic: NF (dB) | 3.54 | **4.68** | 2.75 | 2.76 |

The schematic rows come from `make review-schematic` (doc/runs/schematic.txt); the midscale two-tone and power runs were not made on the schematic. The calibration holds codes 30, 31, 23 and 31 at these corners, so midscale differs most at ss_m40_1v62, where the higher current gives 2.2 dB more gain and 0.35 dB less NF than after calibration.

## Real-number model

model/bowcap_model.sv solves the small-signal circuit of the amplifier at 2.44 GHz for a code and HALF, with parameters that benches/model.py measures on the extracted core at codes 0, 16, 32, 48 and 63 (doc/notes/model.md). model/params holds one file a corner, made by `make model-params`.

![Model and transistor gain over the code range, extracted core](plots/model_gain.png)

Over the five codes the model reads from 0.26 dB below to 0.07 dB above the transistor AC run (doc/runs/model.txt). At the held code of tt_27_1v80 its IIP3 is -2.59 dBm against -6.55 dBm from the two-tone run at -35 dBm a tone, 4.0 dB higher. The difference is the held-on switches' term in vds |vds| of the kit's device model, which a cubic cannot carry. With linear switches the two-tone run gives -3.19 dBm (doc/notes/mixer-switch-im3.md).

## IIP3 against tone level

`make review-iip3-levels` (doc/runs/iip3-levels.txt), extracted core, tt_27_1v80, code 30, each slope between the level and 6 dB below it:

| Tone (dBm) | -55 | -50 | -45 | -40 | -35 | -30 |
|---|---|---|---|---|---|---|
| IIP3 (dBm) | -13.65 | -11.44 | -9.70 | -7.77 | -6.55 | -5.88 |
| IM3 slope | 1.96 | 2.16 | 2.29 | 2.47 | 2.50 | 2.70 |

At -25 dBm a tone the measurement refuses the record as compressed. The slope stays below 3 because of the switch model's term in vds |vds| at Vds = 0, so IIP3 is stated at -35 dBm a tone with its slope, and figures below -45 dBm are not a true intercept.

## Calibration logic

| Figure | Value | Limit | Run |
|---|---|---|---|
| logic bench failures, 596 cases over the four parameter files | 0 | 0 | `make logic-bench` |
| outputs unknown after reset, Icarus | 0 | 0 | `make logic-reset` |
| routing and antenna violations, stock OpenROAD flow, sky130hd | 0 | 0 | `make flow` |
| worst slack at ss_100C_1v60, 5% derate (ns) | 0.138 (hold), 40.21 (setup) | at least 0 | `make flow` |
| worst slack at ff_n40C_1v95, 5% derate (ns) | 0.296 (hold), 41.76 (setup) | at least 0 | `make flow` |
| cells, of which flip-flops | 211, 26 | | `make flow` |

doc/notes/logic-bench.md and doc/notes/logic-flow.md give the cases and the constraints.

## Layout

![lna_core as drawn by layout/lna_core.py](plots/layout.png)

lna_core is 403 um by 307 um (123,600 um2 of cell area in the lna_core configuration's run). M1 is one row of 144 fingers of 3.5 um with a dummy poly at each end, its gate strapped on met1 at both ends of every finger and joined at both ends of the row through met3, and its source bus doubled on met3. The 64 load units are four rows of 64 fingers on shared buses above the cascode row. Every MIM is an array of equal units up to 30 um. The damped decap sections fill the top of the cell. DRC is clean in the kit's KLayout deck and in Magic's full rules, and LVS matches in netgen (`signoff run signoff/lna_core.toml`).

## Curves

![Input match, gain and NF against frequency at the four corners, extracted core](plots/rf_corners.png)

![Rollett K from 10 MHz to 20 GHz at codes 0 and 63, extracted core](plots/stability.png)

doc/plots/make_plots.py draws the plots: the first from `make curves` (the rf bench at the held code with a noise sweep), the stability plot from the Touchstone files of a CI run, the others from the files of doc/runs that they name.

## Known misses

NF misses at ss_125_1v62 (5.35 dB extracted, 5.48 dB with the resistance share, 4.70 dB on the schematic) and at the four hot crossings. The stretch rows are missed: S11 is -9.55 dB at worst against -12 dB, and NF 5.35 dB against 3.5 dB. The 50 mV headroom budget is missed by the load's main device eight codes above the held code at the slow corners (doc/runs/headroom.txt). signoff/pending names every open item.
