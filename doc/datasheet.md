# bowcap datasheet

bowcap is a 2.4 GHz low-noise amplifier hard macro on SKY130 with a capacitive-feedback input match, an AC-coupled tuned cascode second stage into passive-mixer switches, and a start-up calibration that holds gm(Mr) Rgm, the replica's transconductance times a poly resistor, to a constant, and with it the first stage's gm over supply, temperature and process. Ports and the calibration sequence are in the README.

lna_core, the two amplifier stages with their feedback, load and bypass capacitors, is drawn by layout/lna_core.py and checked in Magic and netgen. The bias, DAC, gm_cal, comparator and the buffers are schematics with estimated wire loads.

![lna_core as drawn by layout/lna_core.py](plots/layout.png)

lna_core is 521 um by 225 um (117,590 um2 of cell area in the lna_core configuration's run). The signal runs west to east along the bottom edge, where the pins are: RFIN with an RF ground (VSS) beside it, M1's VSS, M2's VSS, TANK with the tank's own VDD beside it, and MIX, with the decap ring's VSS and VDD at both ends and the load's VDD on the top edge. The supply pins are pieces that the level above joins. Cin sits on M1's gate riser. M1 is one row of 144 fingers of 3.5 um with tied-off dummies, a tap ring, 1 um gate bars at both ends of the fingers, and its sources and drains taken up to met3 bands over the diffusion, so no strip crosses a gate bar. M2 is 32 fingers of 4.375 um contacted at both ends. The 64 load units are four rows above the cascode row, and the damped decap sections ring the core. DRC is clean in the kit's KLayout deck and in Magic's full rules, and LVS matches in netgen (`signoff run signoff/lna_core.toml`). doc/notes/layout-rf-floorplan.md gives the floorplan, the straps and their current density.

## Conditions

| Corner | Process | VDD | Temperature | res_high_po, MIM |
|---|---|---|---|---|
| tt_27_1v80 | tt | 1.80 V | 27 C | typical |
| ss_125_1v62 | ss | 1.62 V | 125 C | high |
| ss_m40_1v62 | ss | 1.62 V | -40 C | high |
| ff_m40_1v98 | ff | 1.98 V | -40 C | low |

The source is 50 ohm at 290 K, IREF is 10 uA, the supply reaches the macro through 1 nH and 0.5 ohm, the tank inductor is 2.6 nH with a Q of 10, and MIX carries two nfet_01v8 switches (W 10 um, L 0.15 um) held on into 2 kohm and 0.2 pF each. Gain is the voltage gain from RFIN to MIX, and S11 is taken with port 2 open, from the input admittance of the two-port that contains the mixer load.

## Views and runs

Every figure names its view of lna_core and the run that made it.

| View | Netlist of lna_core |
|---|---|
| extracted | Magic's capacitance-only extraction, fingers and MIM units merged (doc/notes/layout-extraction-merge.md) |
| resistance extraction | Magic's extraction with the resistance of the wiring (layout/extract_rc.toml), one device a finger |
| schematic | cells/lna_core.spice, with no layout estimate |
| model | model/bowcap_model.sv, with parameters measured on the extracted core |

| Run | What it is |
|---|---|
| CI | `signoff run signoff/bowcap.toml` and `signoff run signoff/crossings.toml` in `bash .ci/run` on a clean clone of commit 9fae738, tables in doc/runs (bowcap.table.md, crossings.table.md) |
| `make model-params` | the model bench at the four corners (doc/runs/model.txt) |
| `make review-rc` | the rf bench on the resistance extraction and on the extracted core, and the path resistances (doc/runs/rc.txt) |
| `make review-schematic` | rf, stability, cal and model benches on the schematic (doc/runs/schematic.txt) |
| `make review-midscale` | rf, twotone and power benches at code 32 with HALF low (doc/runs/midscale.txt) |
| `make review-match-mismatch` | the rf bench over 20 mismatch samples at tt_27_1v80 (doc/runs/match-mismatch.txt) |
| `make crossings`, `make review-crossing-samples` | each block's shortest bench at the crossings, and the calibration over 20 samples there (doc/runs/crossings.txt, crossing-samples.txt) |
| `make review-cal-samples` | the calibration over 5 samples at each corner (doc/runs/cal-samples.txt) |
| `make review-iip3-levels` | the two-tone run from -55 to -25 dBm a tone (doc/runs/iip3-levels.txt) |
| `make logic-bench`, `make logic-reset`, `make flow` | the calibration logic's own checks |

Every run named here merges each set of equal fingers into one finger repeated by m, which reads within 0.001 dB of Magic's unmerged netlist (doc/notes/layout-extraction-merge.md).

## After calibration

Extracted view, CI, each corner calibrated at its own supply and temperature, except the model rows, which come from `make model-params` in the model view.

| Figure | tt_27_1v80 | ss_125_1v62 | ss_m40_1v62 | ff_m40_1v98 | Limit |
|---|---|---|---|---|---|
| voltage gain at 2.44 GHz (dB) | 29.40 | 26.02 | 27.18 | 29.39 | at least 20 |
| lowest gain, 2.40 to 2.48 GHz (dB) | 29.14 | 25.40 | 26.42 | 28.61 | at least 22 (project row) |
| frequency of the peak gain (GHz) | 2.459 | 2.339 | 2.324 | 2.603 | |
| worst S11, 2.40 to 2.48 GHz (dB) | -12.40 | -10.54 | -11.95 | -11.69 | at most -8 (stretch -12) |
| input G and B at 2.44 GHz (mS) | 18.5, 9.2 | 14.6, 8.8 | 16.3, 8.4 | 21.9, 10.9 | |
| NF at 2.44 GHz (dB) | 3.50 | **4.62** | 2.96 | 2.69 | at most 4.5 (stretch 3.5) |
| held code in the rf bench | 30 | 31 | 23 | 31 | 0 to 63 |
| Rollett K, least from 10 MHz to 20 GHz, codes 0 and 63 | 16.1 | 11.5 | 12.2 | 19.1 | above 1 |
| \|delta\|, greatest, codes 0 and 63 | 0.916 | 0.938 | 0.924 | 0.901 | below 1 |
| supply power, RF off (mW) | 21.16 | | | | at most 22, tt only |
| IIP3, tones at 2.43 and 2.45 GHz, -35 dBm a tone, transistor run (dBm) | -12.21 | -11.91 | -12.27 | -10.87 | at least -15 at tt |
| IM3 slope between -41 and -35 dBm a tone | 2.68 | 2.50 | 2.60 | 2.88 | |
| IIP3 from the model at the held code (dBm) | -12.09 | -13.51 | -11.52 | -6.84 | at least -15 |
| model gain less transistor gain, worst of codes 0, 16, 32, 48, 63 (dB) | -0.25 | -0.25 | -0.23 | +0.16 | within 1 |
| model gain at the held code (dB) | 29.24 | 25.85 | 26.72 | 29.45 | |
| model NF at the held code (dB) | 3.55 | 4.69 | 3.03 | 2.72 | |
| whole macro after a 1 us ramp: gain of a 2.44 GHz tone (dB) | 29.38 | 25.88 | 27.03 | 29.50 | at least 20 |
| whole macro after a 10 us ramp (dB) | 29.38 | | | | at least 20 (project row) |
| replica error at the code the macro holds after the ramp (%) | -0.59 | +1.98 | -0.72 | -1.02 | within 6 (project row) |
| start-up: bias and first stage within 1% (ns after the ramp) | 498 | 676 | 650 | 305 | at most 1000 |

The transistor IIP3 at tt_27_1v80 is CI's; at the other corners it comes from `signoff sim signoff/bowcap.toml twotone` on the same commit, because the specification's row holds the typical corner only.

The tank is centred near 2.46 GHz at tt_27_1v80, and the MIM corner moves it to 2.34 GHz with cap high and 2.60 GHz with cap low, so the band's lowest gain stays within 0.8 dB of the gain at 2.44 GHz.

## What sets the match

The calibration holds gm(Mr) Rgm, and Rb is res_high_po too, so the input conductance follows the poly's corner and temperature: 13.5 to 21.9 mS over the corners and crossings. Rb's current through the stage gain, near 120 degrees, gives part of G and an inductive B that cancels much of the gate's; the feedback capacitance (the 1 um MIM, Cgd1 and the wiring) gives the rest of G. From the match_split bench on the extracted core (doc/notes/amplifier-noise-budget.md has every crossing):

| Figure | tt_27_1v80 | ss_125_1v62 | ss_m40_1v62 | ff_m40_1v98 |
|---|---|---|---|---|
| gm1 at the held code (mS) | 97.5 | 82.9 | 87.3 | 116.7 |
| G from Rb (mS) | 9.3 | 6.0 | 6.9 | 13.7 |
| G from the capacitive feedback (mS) | 9.2 | 8.6 | 9.3 | 8.2 |
| Cf / (Cf + CL) | 0.094 | 0.104 | 0.107 | 0.070 |
| B from Rb (mS) | -10.3 | -8.2 | -9.5 | -11.1 |
| stage gain, G1 to D1 | 5.40 at 120 deg | 4.68 at 113 deg | 5.11 at 113 deg | 5.79 at 129 deg |

F - 1 at ss_125_1v62 is 1.90: M1 1.05, M2 0.26, Rb 0.23, the load 0.22 and its cascode 0.10, M3 and the rest 0.04 (rf_split bench).

## Resistance of the drawn core

The benches simulate the capacitance-only extraction. `make review-rc` extracts the core with the resistance of its wiring, ties its supply pins to their ports as the level above joins them, and runs the rf bench on it at the code that the extracted view calibrated to (doc/runs/rc.txt, commit 04121d0). The NF that the specification's row would be compared with in silicon is the extracted NF plus the difference.

| Figure | tt_27_1v80 | ss_125_1v62 | Budget |
|---|---|---|---|
| gain, extracted (dB) | 29.40 | 26.02 | |
| gain, resistance extraction (dB) | 27.91 | 24.58 | |
| gain difference (dB) | -1.49 | -1.44 | within 0.5 |
| S11, extracted (dB) | -12.40 | -10.54 | |
| S11, resistance extraction (dB) | -12.53 | -10.10 | |
| NF, extracted (dB) | 3.50 | 4.62 | |
| NF, resistance extraction (dB) | 4.00 | **5.16** | |
| NF difference (dB) | +0.51 | +0.54 | at most 0.15 |

Path resistances (layout/path_resistance.py):

| Path | Resistance (ohm) |
|---|---|
| M1's VSS strap to its sources | 0.35 |
| M2's VSS strap to its sources | 1.08 |
| M1's strap to M2's strap | 1766, through the substrate only |
| Cin's plate to every M1 gate (G1) | 3.38 |
| Cc2's plate to every M2 gate (G2) | 13.56 |
| C2's supply plate to the tank's VDD pin | 0.001 |
| the load's VDD pin to its sources | 0.51 |

Magic counts the met3 under a MIM's top plate as non-conducting, so it overstates the resistance of paths that cross a bottom plate (G1, G2, the tank's supply and the load's VDD here), and it puts each finger's gate terminal mid-channel, which reads about 2 ohm of G1 and most of G2. Magic's sky130 rules also give each n-diffusion contact 185 ohm, so M1's 730 source contacts alone are 0.25 ohm. doc/notes/layout-core-resistance.md has the ablation by net.

## Under mismatch

Extracted view. 5 seeded samples at each corner from CI, every sample calibrated:

| Figure | ff_m40_1v98 | ss_125_1v62 | Limit |
|---|---|---|---|
| voltage gain (dB) | 28.55 to 30.17 | 25.73 to 26.21 | at least 20 |
| worst S11 (dB) | -11.79 to -11.61 | -10.61 to -10.44 | at most -8 |
| NF (dB) | 2.66 to 2.71 | **4.62 to 4.65** | at most 4.5 |

20 samples at tt_27_1v80 from `make review-match-mismatch`: gain 28.47 to 30.05 dB, S11 -12.53 to -12.24 dB, NF 3.44 to 3.54 dB, held code 28 to 32.

## Crossings of the ranges

Extracted view, one nominal run a crossing. The replica error and held code come from CI at every crossing, and so do gain, S11 and NF at the two ff_125_1v62 crossings; gain, S11 and NF at the other crossings come from `make crossings`, which gives the same figures at ff_125_1v62.

| Crossing | Gain (dB) | Lowest gain in band (dB) | S11 (dB) | B (mS) | NF (dB) | Replica error (%) | Held code |
|---|---|---|---|---|---|---|---|
| ff_125_1v62, res and cap high | 23.19 | 22.65 | -8.63 | 11.1 | **4.84** | -4.83 | 26 |
| ff_125_1v62, res and cap low | 25.09 | 24.44 | -10.51 | 11.4 | 4.36 | -2.63 | 46 |
| ss_125_1v62, res and cap low | 28.03 | 27.35 | -12.03 | 10.2 | 4.10 | +5.95 | 57 |
| ff_m40_1v98, res and cap high | 27.42 | 26.58 | -10.56 | 10.4 | 2.92 | -2.40 | 16 |
| ss_m40_1v98 | 31.19 | 30.95 | -14.21 | 7.8 | 2.81 | +1.28 | 27 |
| tt_125_1v62 | 27.73 | 27.44 | -11.10 | 9.8 | 4.41 | +0.29 | 37 |
| tt_m40_1v98 | 30.48 | 30.21 | -12.80 | 9.2 | 2.81 | +0.23 | 25 |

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
| voltage gain at 2.44 GHz (dB) | 29.67 | 26.09 | 29.01 | 29.45 |
| worst S11, 2.40 to 2.48 GHz (dB) | -12.43 | -10.58 | -12.44 | -11.67 |
| NF at 2.44 GHz (dB) | 3.45 | **4.60** | 2.65 | 2.68 |
| IIP3, transistor two-tone run at -35 dBm a tone (dBm) | -12.35 | | | |
| IM3 slope between -41 and -35 dBm a tone | 2.68 | | | |
| supply power, RF off (mW) | 21.81 | | | |
| schematic: voltage gain (dB) | 30.69 | 29.17 | 32.31 | 29.16 |
| schematic: worst S11 (dB) | -14.18 | -14.54 | -14.75 | -11.94 |
| schematic: NF (dB) | 3.21 | 4.24 | 2.45 | 2.53 |

The calibration holds codes 30, 31, 23 and 31 at these corners, so midscale differs most at ss_m40_1v62, where the higher current gives 1.8 dB more gain and 0.31 dB less NF than after calibration.

## Schematic views

After calibration, schematic view from `make review-schematic`:

| Figure | tt_27_1v80 | ss_125_1v62 | ss_m40_1v62 | ff_m40_1v98 | Limit |
|---|---|---|---|---|---|
| voltage gain at 2.44 GHz (dB) | 30.44 | 29.10 | 30.71 | 29.11 | at least 20 |
| frequency of the peak gain (GHz) | 2.570 | 2.444 | 2.426 | 2.727 | |
| worst S11, 2.40 to 2.48 GHz (dB) | -14.34 | -14.53 | -15.79 | -11.98 | at most -8 |
| NF at 2.44 GHz (dB) | 3.25 | 4.25 | 2.72 | 2.54 | at most 4.5 |
| held code | 30 | 31 | 23 | 31 | |
| gm(Mr) Rgm against T0 (%) | -0.59 | +1.98 | -0.73 | -1.02 | within 6 |
| cycles from EN to done | 44 | 44 | 44 | 44 | at most 80 |
| Rollett K, least, codes 0 and 63 | 16.6 | 10.4 | 11.1 | 23.0 | above 1 |
| \|delta\|, greatest, codes 0 and 63 | 0.907 | 0.919 | 0.913 | 0.891 | below 1 |
| IIP3 from the model at the held code (dBm) | -12.66 | **-16.32** | **-14.92** | -6.82 | at least -15 |
| model gain less transistor gain, worst code (dB) | -0.15 | -0.09 | -0.09 | -0.16 | within 1 |

The schematic has no wiring on TANK, so its tank peaks about 110 MHz higher than the drawn core's, and it has 1.1 to 3.5 dB more gain, 1.9 to 4.0 dB better S11 and 0.15 to 0.37 dB less NF than the extracted view. With that gain the model's IIP3 falls below -15 dBm at ss_125_1v62 and ss_m40_1v62 on the schematic; the specification's row is judged on the extracted core, where it is met. The twotone, power, macro and startup benches have no schematic figures.

## Real-number model

model/bowcap_model.sv solves the small-signal circuit of the amplifier at 2.44 GHz for a code and HALF, with parameters that benches/model.py measures on the extracted core at codes 0, 16, 32, 48 and 63 (doc/notes/model.md). model/params holds one file a corner, made by `make model-params`.

![Model and transistor gain over the code range, extracted core](plots/model_gain.png)

Over the five codes at the four corners the model reads from 0.25 dB below to 0.16 dB above the transistor AC run (`make model-params`). At the held code its IIP3 is -12.09, -13.51, -11.52 and -6.84 dBm at tt_27_1v80, ss_125_1v62, ss_m40_1v62 and ff_m40_1v98, against -12.21, -11.91, -12.27 and -10.87 dBm from the two-tone run at -35 dBm a tone. The model's switch term is a cubic fitted over a hand-set span, and the kit's held-on switch has a term in vds |vds| that a cubic cannot carry (doc/notes/mixer-switch-im3.md), so the two disagree by up to 4 dB at ff_m40_1v98.

## IIP3 against tone level

Extracted view, `make review-iip3-levels`, tt_27_1v80, code 30, each slope between the level and 6 dB below it:

| Tone (dBm) | -55 | -50 | -45 | -40 | -35 |
|---|---|---|---|---|---|
| IIP3 (dBm) | **-17.19** | **-15.41** | -13.98 | -12.94 | -12.21 |
| IM3 slope | 2.11 | 2.30 | 2.41 | 2.56 | 2.68 |

At -30 and -25 dBm a tone the measurement refuses the record as compressed (IM3 above -40 dBc). The slope stays below 3 because of the switch model's term in vds |vds| at Vds = 0, so IIP3 is stated at -35 dBm a tone with its slope, and figures below -45 dBm are not a true intercept. Read at -50 dBm a tone or below, the figure falls under -15 dBm even at tt_27_1v80, because the gain into the switches is about 3 dB higher than on the first drawing.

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
| NF at ss_125_1v62 | 4.62 dB against 4.5 dB, 4.65 dB at worst of 5 mismatch samples | extracted, CI |
| NF at ss_125_1v98 (res and cap high) | fails 4.5 dB | extracted, a crossing that make crossings does not run |
| NF at ff_125_1v62 with res and cap high | 4.84 dB | extracted, CI |
| gain and NF on the resistance extraction | 1.44 to 1.49 dB less gain and 0.51 to 0.54 dB more NF than the extracted view, against budgets of 0.5 and 0.15 dB; NF 5.16 dB at ss_125_1v62 | resistance extraction, `make review-rc` |
| stretch S11 | -10.54 dB against -12 dB | extracted, CI |
| stretch NF | 4.62 dB against 3.5 dB | extracted, CI |
| headroom budget of 50 mV | the load's main device at 17 to 47 mV eight codes above the held code, XMCP at 30 mV at ss_125_1v62, the load cascode at 36 mV at ff_125_1v62_low | schematic, `make review-headroom` (doc/runs/headroom.txt) |
| replica error within 6% over 20 samples at two crossings | -7.13% and +7.12% | extracted, `make review-crossing-samples` |

signoff/pending names every open item.
