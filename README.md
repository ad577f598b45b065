# bowcap

bowcap is a 2.4 GHz low-noise amplifier hard macro on SKY130 for the receiver of a wireless microcontroller. It gives at least 20 dB of voltage gain from its input pin into a passive mixer, with an input match near 50 ohm and no gate inductor, from 1.62 to 1.98 V and -40 to 125 C.

The first stage is a common-source nfet_01v8 (M1) matched by capacitive shunt feedback: Cf (a MIM plus Cgd) from drain to gate and a capacitive load CL give an input resistance of (1/gm1)(1 + CL/Cf). Its load is a cascoded PMOS current source, so the input resistance stays positive at every frequency. A res_high_po from drain to gate sets the DC point. The second stage is a cascode (M2, M3), AC-coupled from D1 through a MIM, so that M2's gate and that MIM form the rest of CL. M2 is biased by one load unit into a one-finger copy of M2, which keeps its current a fixed fraction of M1's. A tank tuned to 2.44 GHz and a coupling capacitor drive two mixer switches held on into their IF loads.

Because the match rests on gm1, a start-up calibration holds it. A 6-bit current-steering DAC sets the load current. A 1:8 replica Mr of M1 is fed at 2I and I, and a constant-gm comparison weighs I Rgm against VGS(2I) - VGS(I), so the replica's threshold and body effect drop out. A preamplifier and a PMOS-input StrongARM give the sign, and a successive-approximation search (rtl/bowcap_cal.sv) sets the code and holds it until EN falls.

```
            VDD ──(package 1 nH, 0.5 ohm, bench)── damped decap
             │                              │
        PMOS load (64 units)            L2, Q 10 (tank_ind, outside the core)
        VBP, VBPC from bias                 │
             │                             TANK ── C2 ── Cc ── MIX ── 2 switches ── IF loads
 RFIN ─ Cin ─┼─ G1 ── M1 ── D1 ── Cc2 ── G2 ── M2 ── M3 (VCAS)
             └── Cf, Rb ──┘  └── CL         └── 20 kohm ── one load unit into a copy of M2
 IREF ─ bias ─ dac(code) ─ bias mirrors ─┬─ VBP, VBPC to the load
                                          └─ gm_cal: Mr at I and 2I, Rgm, sampling MIMs, preamp ─ strongarm ─ bowcap_cal ─ code
```

## Results

lna_core is drawn (layout/lna_core.py) and every bench simulates its extraction, so gain, S11 and NF below are figures of the extracted core, with the other blocks as schematics. signoff labels such rows "on the schematic" because its configuration is of kind models. The extraction is capacitance only, each finger and MIM unit merged into one device repeated by m (doc/notes/layout-extraction-merge.md). Figures come from `signoff run signoff/bowcap.toml` over tt_27_1v80, ss_125_1v62, ss_m40_1v62 and ff_m40_1v98, and `signoff run signoff/crossings.toml` over seven crossings of the ranges, both in `bash .ci/run` on a clean clone of commit 9fae738; `make record` copied their tables to doc/runs (bowcap.table.md, crossings.table.md, lna_core.table.md). doc/datasheet.md has every corner. That CI run took 8.0 minutes on 8 cores and 45 CPU minutes (2586 s user and 89 s system by /usr/bin/time) with nothing else running. The calibration transient runs at a relative tolerance of 1e-3 (doc/notes/calibration-transient-tolerance.md), and the crossings' rf rows run at ff_125_1v62 only.

`make review-rc` extracts the core once more with the resistance of its wiring and runs the rf bench on it at the code that the capacitance-only run calibrated to (doc/runs/rc.txt). It reads 1.49 dB less gain and 0.51 dB more NF at tt_27_1v80, and 1.44 dB less gain and 0.54 dB more NF at ss_125_1v62, against a budget of 0.5 dB and 0.15 dB; the miss is listed in signoff/pending, and doc/notes/layout-core-resistance.md gives where it sits.

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| voltage gain, RFIN to MIX, 2.44 GHz | at least 20 dB | 26.02 dB | ss_125_1v62 | rf bench, CI | met |
| worst S11, 2.40 to 2.48 GHz | at most -8 dB | -10.54 dB | ss_125_1v62 | rf bench, CI | met |
| NF at 2.44 GHz | at most 4.5 dB | 4.62 dB (5.16 dB on the resistance extraction) | ss_125_1v62 | rf bench, CI; `make review-rc` | missed after four attempts on the drawn core, pending |
| Rollett K, 10 MHz to 20 GHz, codes 0 and 63 | above 1 | 11.52 | ss_125_1v62 | stability bench, CI | met |
| \|delta\|, same sweep | below 1 | 0.938 | ss_125_1v62 | stability bench, CI | met |
| calibration cycles of the 16 MHz clock | at most 80 | 44 | every sample | cal bench, 80 runs, CI | met |
| replica gm times R against T0 | within 6% | +2.35% | ss_125_1v62, one of 20 samples | cal bench, 80 runs, CI | met |
| supply power after calibration, RF off | at most 22 mW | 21.16 mW | tt_27_1v80 | power bench, CI | met |
| IIP3, transistor two-tone run at -35 dBm a tone | at least -15 dBm | -12.21 dBm | tt_27_1v80 | twotone bench, CI | met |
| IIP3 from the model at the held code, every corner | at least -15 dBm | -13.51 dBm | ss_125_1v62 | model bench, CI | met |
| model gain less transistor gain, worst code | within 1 dB | -0.25 dB | ss_125_1v62 | model bench, CI | met |
| whole macro, typical corner | at least 20 dB | 29.38 dB | tt_27_1v80 | macro bench, CI | met |
| whole macro, every corner | at least 20 dB | 25.88 dB | ss_125_1v62 | macro bench, CI | met |
| start-up settling after the supply ramp | at most 1000 ns | 676 ns | ss_125_1v62 | startup bench, CI | met |
| stretch: S11 | at most -12 dB | -10.54 dB | ss_125_1v62 | rf bench, CI | missed (stretch, gates nothing) |
| stretch: NF | at most 3.5 dB | 4.62 dB | ss_125_1v62 | rf bench, CI | missed (stretch, gates nothing) |
| logic bench around the model | 0 failures | 0 of 596 cases | four parameter files | logic bench, CI | met |
| outputs unknown after reset | 0 | 0 | Icarus | reset bench, CI | met |
| routing and DRC violations of the logic | 0 | 0 | stock OpenROAD flow | flow bench, CI | met |
| worst slack of the logic, 5% derate | at least 0 ns | 0.138 ns (hold), 0.296 ns (hold) | ss_100C_1v60, ff_n40C_1v95 | flow bench, CI | met |

Project rows beyond the specification:

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| lowest gain over 2.40 to 2.48 GHz | at least 22 dB | 25.40 dB | ss_125_1v62 | rf bench, CI | met |
| whole macro after a 10 us supply ramp | at least 20 dB | 29.38 dB | tt_27_1v80 | macro bench, CI | met |
| replica error at the code held after a 1 us ramp | within 6% | +1.98% | ss_125_1v62 | macro bench, CI | met |
| gain, S11, NF over 5 mismatch samples at ff_m40_1v98 and ss_125_1v62 | as the specification's rows | 25.73 dB, -10.44 dB, 4.65 dB | ss_125_1v62 | rf bench, CI | NF missed, pending |
| T0 against the typical crossing | within 0.5% | 0.001% | tt_27_1v80 | t0 bench, CI | met |
| core alone: gain with bench-fed bias | at least 20 dB | 26.047 dB | ss_125_1v62 | core bench, signoff/lna_core.toml, CI | met |
| crossings: gain, S11, NF, lowest gain in band, replica error, held code | as the specification's rows, 20 dB in band, code 4 to 59 | 23.19 dB, -8.63 dB, 4.84 dB, 22.65 dB, +5.95%, 57 | ff_125_1v62_high, ss_125_1v62_low | rf and cal benches, CI | NF missed at ff_125_1v62_high, pending |

signoff/lna_core.toml checks the drawn core: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match in netgen, the extraction, and a planted layout fault (tests/faults/layout_d1_strap_short.patch) that LVS catches. signoff/bowcap.toml plants three more, each in a copy of the project: both mixer switches drawn 1 um wide, which the model's IIP3 row catches at ss_m40_1v62; the Rgm strips of gm_cal drawn at the kit's narrower width, which the gain row catches; and a one-cycle slip in the settling count of bowcap_cal, which the logic bench catches.

## Tools

The project needs the sign-off command `signoff` installed on the machine: `signoff run signoff/bowcap.toml` judges every row of the specification at every corner, and only its last line SIGNOFF PASS is signed off (SIGNOFF OPEN means that all that failed is listed in signoff/pending). It also needs ngspice 45 with d_cosim, Verilator, Icarus Verilog 13, Yosys, OpenSTA, the stock OpenROAD flow under FLOW_HOME, Magic, netgen, the SKY130 kit under PDK_ROOT, a Python with the klayout module (PYTHON_EXE, /opt/eda/bin/python3 by default) to draw the core, and Python with scikit-rf, SciPy and pytest, which `make test` installs with pip.

Two commands do the whole set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make run` | builds the logic for ngspice and runs the macro bench at tt_27_1v80 |
| `make test` | what CI does: the tests, `signoff run` on each configuration in signoff/, and the pending list |

`make layout` draws lna_core into build/gds and `make extract` extracts it and merges its fingers for simulation; `make extract-rc` extracts it with the resistance of its wiring, and `make resistances` prints the path resistances of that extraction; the benches need the latter, and `make run` and `make test` call it. Runs too long for CI are make targets that write their figures, failures too, under doc/runs, and fail when a run fails: `make review-zin`, `review-t0`, `review-comparator`, `review-cpu`, `review-midscale`, `review-match-mismatch` (the rf figures over 20 mismatch samples at tt_27_1v80), `review-headroom` (vds - vdsat of every device that must be saturated), `review-rc` (the rf bench on the resistance extraction of lna_core against the capacitance-only one at tt_27_1v80 and ss_125_1v62, with the path resistances of its ground, gate feeds and tank return), `crossings` (each block's shortest bench at the crossings) and `review-crossing-samples` (the calibration over 20 samples at each crossing). `make layout-plot` redraws doc/plots/layout.png. `make record` copies the tables of the last `signoff run` of each configuration into doc/runs. `make model-params` runs the model bench at the four corners and keeps its parameter files in model/params, which the logic bench reads. `make logic-bench`, `make logic-reset` and `make flow` run the logic's checks by hand. `review-iip3-levels` sweeps the two-tone level, `review-schematic` runs the main benches on the schematic of lna_core, `review-cal-samples` calibrates 5 mismatch samples at each corner, and `make curves` runs the rf bench with a noise sweep. `make plots` redraws the datasheet's plots from those runs (it needs matplotlib).

## Interface

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFIN | in | RF input, from a 50 ohm source, AC coupled inside |
| TANK | inout | stage-two drain, to the tank inductor (tank_ind) |
| MIX | out | into the passive mixer's switches (mixer_load) |
| IREF | in | 10 uA reference current into the macro |
| B0 to B5, HALF | in | DAC code and half unit, from bowcap_cal |
| CALEN, STEP, AZ, STROBE | in | calibration controls, from bowcap_cal |
| CMP | out | comparator decision, high when the replica's gm times Rgm is above target |

Every digital input goes through a sky130_fd_sc_hd buffer or inverter inside the macro. bowcap_cal takes clk (16 MHz), rst_n, en and cmp. rst_n must stay low until VDD has reached 1.62 V, and the calibration starts at the first clock edge that sees en high after that. It holds az high through a 20-cycle settling wait, decides B5 down to B0 in four cycles each, then drops cal_en, raises half and done 44 cycles after it started, and holds the code until en falls. Every figure after calibration assumes a calibration at the supply and temperature of use. The held code does not follow temperature, so en must be dropped and raised after the temperature moves. With a code found at -40 C and held at 125 C, NF fails its 4.5 dB row, while gain and S11 still meet theirs. doc/notes/logic-sequence.md gives the edges.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top bowcap.spice |
| layout/ | the klayout.db script that draws lna_core, the finger merge of its extraction, and its picture |
| rtl/ | bowcap_cal.sv, its d_cosim wrapper and the Makefile that builds it with vlnggen |
| model/ | the real-number model, its small testbench, and its parameter files a corner (generated by `make model-params`) |
| flow/ | the script, config.mk and constraints that run the stock OpenROAD flow on bowcap_cal |
| benches/ | ngspice decks and the command benches (Python) that signoff runs |
| measure/ | S-parameter, noise figure and IIP3 extraction on scikit-rf |
| signoff/ | the configurations (bowcap, crossings, lna_core), the copy of the locked limits, and the pending list |
| tests/ | tests of the measurement code and the cosimulation, the logic bench and reset test (tests/logic); tests/cases holds their inputs, tests/faults the planted faults |
| doc/ | datasheet, design review, notes on each design failure, review-run records and plots |
