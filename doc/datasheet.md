# bowcap datasheet

bowcap is a 2.4 GHz low-noise amplifier hard macro on SKY130 with a capacitive-feedback input match, an AC-coupled tuned cascode second stage into passive-mixer switches, and a start-up calibration that holds gm(Mr) Rgm, the replica's transconductance times a poly resistor, to a constant, and with it the first stage's gm over supply, temperature and process. Ports and the calibration sequence are in the README.

lna_core, the two amplifier stages with their feedback, load and bypass capacitors, is drawn by layout/lna_core.py and checked in Magic and netgen. The bias, DAC, gm_cal, comparator and the buffers are schematics with estimated wire loads.

![lna_core as drawn by layout/lna_core.py](plots/layout.png)

lna_core is 403 um by 307 um (123,600 um2 of cell area in the lna_core configuration's run). M1 is one row of 144 fingers of 3.5 um with a dummy poly at each end, its gate strapped on met1 at both ends of every finger and joined at both ends of the row through met3, and its source bus doubled on met3. The 64 load units are four rows of 64 fingers on shared buses above the cascode row. Every MIM is an array of equal units up to 30 um. The damped decap sections fill the top of the cell. DRC is clean in the kit's KLayout deck and in Magic's full rules, and LVS matches in netgen (`signoff run signoff/lna_core.toml`).

## Conditions

| Corner | Process | VDD | Temperature | res_high_po, MIM |
|---|---|---|---|---|
| tt_27_1v80 | tt | 1.80 V | 27 C | typical |
| ss_125_1v62 | ss | 1.62 V | 125 C | high |
| ss_m40_1v62 | ss | 1.62 V | -40 C | high |
| ff_m40_1v98 | ff | 1.98 V | -40 C | low |

The source is 50 ohm at 290 K, IREF is 10 uA, the supply reaches the macro through 1 nH and 0.5 ohm, the tank inductor is 2 nH with a Q of 10, and MIX carries two nfet_01v8 switches (W 10 um, L 0.15 um) held on into 2 kohm and 0.2 pF each. Gain is the voltage gain from RFIN to MIX, and S11 is taken with port 2 open, from the input admittance of the two-port that contains the mixer load.

## Views and runs

Every figure names its view of lna_core and the run that made it.

| View | Netlist of lna_core |
|---|---|
| extracted | Magic's capacitance-only extraction, fingers and MIM units merged (doc/notes/layout-extraction-merge.md) |
| resistance extraction | Magic's extraction with the resistance of the wiring (layout/extract_rc.toml), one device a finger |
| schematic | cells/lna_core.spice, with no layout estimate |
| schematic with estimates | the same sizes with every MIM bottom plate, the wiring and M1's gate and source resistance as marked estimates (doc/notes/amplifier-sizing-with-estimates.md) |
| model | model/bowcap_model.sv, with parameters measured on the extracted core |

| Run | What it is |
|---|---|
| CI | `signoff run signoff/bowcap.toml` and `signoff run signoff/crossings.toml` in `bash .ci/run` on a clean clone of commit 7c57a61, tables in doc/runs (bowcap.table.md, crossings.table.md) |
| `make model-params` | the model bench at the four corners (doc/runs/model.txt) |
| `make review-rc` | the rf bench on the resistance extraction and on the extracted core, and the path resistances (doc/runs/rc.txt) |
| `make review-schematic` | rf, stability, cal and model benches on the schematic (doc/runs/schematic.txt) |
| `make review-midscale` | rf, twotone and power benches at code 32 with HALF low (doc/runs/midscale.txt) |
| `make review-match-mismatch` | the rf bench over 20 mismatch samples at tt_27_1v80 (doc/runs/match-mismatch.txt) |
| `make crossings`, `make review-crossing-samples` | each block's shortest bench at the crossings, and the calibration over 20 samples there (doc/runs/crossings.txt, crossing-samples.txt) |
| `make review-cal-samples` | the calibration over 5 samples at each corner (doc/runs/cal-samples.txt) |
| `make review-iip3-levels` | the two-tone run from -55 to -25 dBm a tone (doc/runs/iip3-levels.txt) |
| `make logic-bench`, `make logic-reset`, `make flow` | the calibration logic's own checks |

The CI run of commit 7c57a61 and the make targets recorded with it merged the fingers as w and nf, which reads NF 0.09 dB and S11 0.33 to 0.36 dB worse at tt_27_1v80 and ss_125_1v62 than the present merge (doc/notes/layout-extraction-merge.md). `make review-rc` uses the present merge.

## After calibration

Extracted view, CI, except the model rows, which come from `make model-params` in the model view.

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

The tank peaks above 2.44 GHz at tt_27_1v80 (near 2.51 GHz) and ff_m40_1v98, and near 2.42 GHz at ss_125_1v62, as the gain curve shows. The centre moves with the MIM corner.

## Resistance of the drawn core

The benches simulate the capacitance-only extraction. The resistance of the wiring is held to the plan's budget by `make review-rc`, which runs the rf bench on the resistance extraction and on the extracted view at tt_27_1v80 and ss_125_1v62, and the NF that the specification's row is compared with is the extracted NF plus the NF difference. On the drawing of commit 2602a3f, the rf bench's .sp and .noise decks at the codes that the extracted view holds (30 and 31), with lna_core from the resistance extraction (doc/notes/layout-core-resistance.md):

| Figure | tt_27_1v80 | ss_125_1v62 | Budget |
|---|---|---|---|
| gain, extracted (dB) | 26.46 | 24.58 | |
| gain, resistance extraction (dB) | 7.95 | 6.61 | |
| gain difference (dB) | -18.51 | -17.96 | within 0.5 |
| S11, extracted (dB) | -10.66 | -9.88 | |
| S11, resistance extraction (dB) | -6.50 | -6.19 | |
| NF, extracted (dB) | 3.98 | 5.26 | |
| NF, resistance extraction (dB) | 9.16 | 10.57 | |
| NF difference (dB) | +5.18 | +5.31 | at most 0.15 |
| NF, extracted plus the difference (dB) | 9.16 | **10.57** | at most 4.5 |

The extracted column here comes from the present finger merge, not from CI. Path resistances of the resistance extraction (`make review-rc`, layout/path_resistance.py):

| Path | Resistance (ohm) |
|---|---|
| VSS pin to M1's sources | 18.53 |
| VSS pin to M2's sources | 25.82 |
| Cin's bottom plate to M1's gates (G1) | 19.61 |
| Cc2's bottom plate to M2's gates (G2) | 66.24 |
| C2's supply plate to the VDD pin (tank return) | 4.452 |

Magic counts the met3 under a MIM's top plate as non-conducting, so it overstates the resistance through a MIM's bottom plate. The G1, G2 and tank paths start on one, and the two VSS paths pass part of their current through the bottom-plate nodes of CL and the stage-two bias capacitor. Both stages of this drawing share one met2 ground bus, which degenerates them (design review, D1), and the redraw replaces it.

## Under mismatch

Extracted view. 5 seeded samples at each corner from CI, every sample calibrated:

| Figure | ff_m40_1v98 | ss_125_1v62 | Limit |
|---|---|---|---|
| voltage gain (dB) | 25.66 to 27.37 | 24.22 to 24.67 | at least 20 |
| worst S11 (dB) | -9.93 to -9.83 | -9.60 to -9.50 | at most -8 |
| NF (dB) | 3.09 to 3.14 | **5.35 to 5.40** | at most 4.5 |

20 samples at tt_27_1v80 from `make review-match-mismatch`: gain 25.75 to 27.13 dB, S11 -10.47 to -10.19 dB, NF 4.02 to 4.12 dB, held code 28 to 32.

## Crossings of the ranges

Extracted view, one nominal run a crossing. The replica error and held code come from CI at every crossing, and so do gain, S11 and NF at the two ff_125_1v62 crossings; gain, S11 and NF at the other crossings come from `make crossings`, which gives the same figures at ff_125_1v62.

| Crossing | Gain (dB) | S11 (dB) | NF (dB) | Replica error (%) | Held code |
|---|---|---|---|---|---|
| ff_125_1v62, res and cap high | 21.56 | -8.19 | **5.57** | -4.83 | 26 |
| ff_125_1v62, res and cap low | 22.33 | -9.29 | **4.97** | -2.63 | 46 |
| ss_125_1v62, res and cap low | 25.63 | -10.09 | **4.72** | +5.95 | 57 |
| ff_m40_1v98, res and cap high | 26.09 | -9.27 | 3.43 | -2.40 | 16 |
| ss_m40_1v98 | 28.35 | -11.08 | 3.31 | +1.28 | 27 |
| tt_125_1v62 | 24.97 | -9.70 | **5.07** | +0.29 | 37 |
| tt_m40_1v98 | 27.79 | -10.43 | 3.29 | +0.23 | 25 |

Over 20 mismatch samples at each crossing (`make review-crossing-samples`) the held codes stay within 14 to 59, and the replica error spans -7.13 to -4.64% at ff_125_1v62 with res and cap high and +3.98 to +7.12% at ss_125_1v62 with them low. Both follow the drift of the constant-gm crossing there (-5.6% and +5.5%).

## Calibration

Extracted view, 20 seeded mismatch samples at each corner from CI:

| Figure | tt_27_1v80 | ss_125_1v62 | ss_m40_1v62 | ff_m40_1v98 | Limit |
|---|---|---|---|---|---|
| cycles of the 16 MHz clock from EN to done | 44 | 44 | 44 | 44 | at most 80 |
| gm(Mr) Rgm against T0 (%) | -1.51 to +1.00 | -0.04 to +2.35 | -1.43 to +1.59 | -2.25 to +0.20 | within 6 |
| held code over the samples | 28 to 32 | 29 to 32 | 21 to 26 | 29 to 33 | 0 to 63 |

![Held code and replica error over 5 mismatch samples at the four corners, extracted core](plots/calibration.png)

The plot comes from `make review-cal-samples`, 5 samples a corner with their own seeds.

T0 is 0.7717, the midpoint of the replica's crossings at ff_m40_1v98 (0.7651) and ss_125_1v62 (0.7784) in the t0 bench (doc/notes/calibration-t0-midpoint.md). The error is gm of the replica from the simulator times Rgm from its own voltage and current, against T0, at the held code with CALEN high and STEP low. Because Rgm and Rb are both res_high_po, the input conductance that the calibration holds follows the poly's corner and temperature.

## At the midscale code, without calibration

The code is held at 32 with HALF low, as after reset. Extracted view from `make review-midscale`, and schematic view from `make review-schematic`.

| Figure | tt_27_1v80 | ss_125_1v62 | ss_m40_1v62 | ff_m40_1v98 |
|---|---|---|---|---|
| voltage gain at 2.44 GHz (dB) | 26.67 | 24.63 | 27.54 | 26.73 |
| worst S11, 2.40 to 2.48 GHz (dB) | -10.28 | -9.56 | -10.11 | -9.87 |
| NF at 2.44 GHz (dB) | 4.02 | 5.33 | 3.18 | 3.10 |
| IIP3, transistor two-tone run at -35 dBm a tone (dBm) | -6.84 | | | |
| IM3 slope between -41 and -35 dBm a tone | 2.52 | | | |
| supply power, RF off (mW) | 21.88 | | | |
| schematic: voltage gain (dB) | 27.83 | 27.14 | 30.18 | 27.37 |
| schematic: worst S11 (dB) | -12.73 | -13.20 | -12.46 | -11.15 |
| schematic: NF (dB) | 3.54 | **4.68** | 2.75 | 2.76 |

The calibration holds codes 30, 31, 23 and 31 at these corners, so midscale differs most at ss_m40_1v62, where the higher current gives 2.2 dB more gain and 0.35 dB less NF than after calibration.

## Schematic views

After calibration, schematic view from `make review-schematic`:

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

The extracted view has 0.7 to 2.8 dB less gain, 1.3 to 3.7 dB worse S11 and 0.3 to 0.7 dB more NF than the schematic. The twotone, power, macro and startup benches have no schematic figures.

After calibration, schematic with estimates, single runs of the rf bench (doc/notes/amplifier-sizing-with-estimates.md):

| Figure | tt_27_1v80 | ss_125_1v62 | ss_m40_1v62 | ff_m40_1v98 |
|---|---|---|---|---|
| voltage gain (dB) | 27.54 | 26.13 | 27.02 | 27.58 |
| worst S11 (dB) | -12.21 | -11.66 | -12.18 | -11.21 |
| NF (dB) | 3.94 | 5.14 | 3.37 | 3.04 |

The extracted view has 0.9 to 1.6 dB less gain, 1.3 to 2.1 dB worse S11 and 0.07 to 0.21 dB more NF than these estimates.

## Real-number model

model/bowcap_model.sv solves the small-signal circuit of the amplifier at 2.44 GHz for a code and HALF, with parameters that benches/model.py measures on the extracted core at codes 0, 16, 32, 48 and 63 (doc/notes/model.md). model/params holds one file a corner, made by `make model-params`.

![Model and transistor gain over the code range, extracted core](plots/model_gain.png)

Over the five codes the model reads from 0.26 dB below to 0.07 dB above the transistor AC run (`make model-params`). At the held code of tt_27_1v80 its IIP3 is -2.59 dBm against -6.55 dBm from the two-tone run at -35 dBm a tone (CI), 4.0 dB higher. The difference is the held-on switches' term in vds |vds| of the kit's device model, which a cubic cannot carry. With linear switches the two-tone run gives -3.19 dBm (doc/notes/mixer-switch-im3.md).

## IIP3 against tone level

Extracted view, `make review-iip3-levels`, tt_27_1v80, code 30, each slope between the level and 6 dB below it:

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

## Curves

![Input match, gain and NF against frequency at the four corners, extracted core](plots/rf_corners.png)

![Rollett K from 10 MHz to 20 GHz at codes 0 and 63, extracted core](plots/stability.png)

doc/plots/make_plots.py draws the plots: the first from `make curves` (the rf bench at the held code with a noise sweep), the stability plot from the Touchstone files of a CI run, the others from the files of doc/runs that they name.

## Known misses

| Miss | Figure | View and run |
|---|---|---|
| NF at ss_125_1v62 | 5.35 dB against 4.5 dB | extracted, CI |
| gain and NF on the resistance extraction | 18.0 to 18.5 dB less gain and 5.2 to 5.3 dB more NF than the extracted view, against budgets of 0.5 and 0.15 dB | resistance extraction, the rf bench's decks at the held code |
| NF at ss_125_1v62 on the schematic | 4.70 dB | schematic, `make review-schematic` |
| NF at the four hot crossings | 4.72 to 5.57 dB | extracted, CI and `make crossings` |
| stretch S11 | -9.55 dB against -12 dB | extracted, CI |
| stretch NF | 5.35 dB against 3.5 dB | extracted, CI |
| headroom budget of 50 mV | the load's main device at 17 to 47 mV eight codes above the held code, XMCP at 30 mV at ss_125_1v62, the load cascode at 36 mV at ff_125_1v62_low | schematic, `make review-headroom` (doc/runs/headroom.txt) |
| replica error within 6% over 20 samples at two crossings | -7.13% and +7.12% | extracted, `make review-crossing-samples` |

signoff/pending names every open item.
