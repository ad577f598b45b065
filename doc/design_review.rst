Design review
=============

The plan was reviewed once before design work, in three independent passes by reading and hand calculation, each looking for one kind of failure (ordinary operation, limits and mode changes, and the budgets). Its findings (R1 to R9) gave revision 2 of the plan. S1 to S3 were found during the first build. The first build was then reviewed by measurement beyond CI: the crossings of the ranges, a headroom operating point at the slow corners, the schematic with the layout's parasitics estimated, an independent cross-check of the RF figures, a level sweep of the two-tone run, and mutants of the measurement code and the logic. That review gave revision 3 of the plan. Once lna_core was drawn and every bench simulated its extraction, the design was reviewed again by measurement beyond CI: an independent RF cross-check, two NF reach analyses on the extracted core, a resistance extraction of the core, the transistor two-tone at every corner and at lower levels, G at the held code over the corners and crossings, and a read of the model, the logic bench, the flow reports and the faults. That review gave D1 to D10 and revision 4 of the plan. D1 to D7 are fixed by a redraw of lna_core and a re-tune of the match on the drawn core, and their results are measured after both. D8 to D10 belong to the work that follows. Each finding below has its failing case, the fix, and the test or run that covers it with its result. Figures of R1 to R9 and S1 to S3 come from the first build's schematic with the real calibration logic, unless a row says otherwise; B1 to B9 and C1 to C5 give the present design, with lna_core extracted, and D1 to D10 give the figures of the review of the drawn core (its runs on the extracted core, with the resistance extraction where a row says so). CI is the ``signoff run signoff/bowcap.toml`` that ``make test`` starts; doc/runs holds the records of the make targets named.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 18 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - A two-device gm comparison drifts over inversion level and carries two devices' mismatch, 7 to 9% against 6%.
     - blocks cal_accuracy
     - One replica Mr at 2I and I through sampling MIMs, a two-stage preamplifier ahead of the StrongARM.
     - cal row in CI (20 samples at each corner); ``make review-t0`` (T0 at four corners with the error split, 20 samples at tt)
     - Met: -4.82 to +2.80% over 80 samples. T0 = 0.7856 at tt, drift +2.1% (ss_125_1v62), -0.2% (ss_m40_1v62), -3.4% (ff_m40_1v98); quantization 0.55 to 0.88%; mismatch sigma 0.27% at tt.
   * - R2
     - The search truncates, and the hot, low-resistance corner needs more than code 63.
     - risks cal_accuracy
     - 24 always-on units, 63 switched units, half unit on with done.
     - code printed by the rf and cal rows in CI
     - Held codes 26 (tt), 25 (ss_125_1v62), 14 (ss_m40_1v62), 13 (ff_m40_1v98) in the rf bench; 10 to 28 over the cal samples.
   * - R3
     - B5 is decided before the bias has settled when EN rises with the supply.
     - risks cal_accuracy, function
     - 20-cycle wait before B5; auto-zero held through the wait (doc/notes/logic-auto-zero-during-wait.md).
     - function rows in CI (1 us ramp at every corner) and function_slow_ramp (10 us ramp at tt); startup row
     - Met: macro gain 26.4 to 29.4 dB with codes equal to the rf bench's; settle 256 to 406 ns.
   * - R4
     - Zin ignoring gds1, Cgs1 and Cin gives -7.7 to -9.4 dB at ff_m40.
     - risks s11
     - Full input admittance at four corners, Cin 45 pF, gm1/gds1 above 15, L1 0.15 um.
     - s11 row in CI; ``make review-zin`` (the code from a static form of the comparison, which gave the calibrated code of the rf bench at every corner)
     - Met: S11 -9.73 to -10.47 dB. gm1/gds1 15.6 to 23.9; Zin at 2.40 GHz from 41.1 - j29.5 (ff_m40_1v98) to 50.4 - j34.1 ohm (ss_125_1v62). B/G is 0.63 to 0.72 against the plan's 0.6.
   * - R5
     - gm1 falls 17% at ss_125, where Rgm is high, so NF and gain miss there.
     - risks nf, gain, iip3
     - gm1 80 mS at tt, M1 at L 0.15 um for its lower channel noise, M2 narrower (doc/notes/amplifier-noise-budget.md and the attempt notes).
     - gain and nf rows in CI at every corner
     - Met: NF 2.09 to 4.10 dB (worst ss_125_1v62), gain 26.5 to 29.4 dB. The stretch NF of 3.5 dB is missed at ss_125_1v62.
   * - R6
     - An NMOS-input StrongARM sits at its threshold at ss_m40.
     - risks cal rows
     - PMOS-input StrongARM at VAZ near 0.2 V behind two auto-zeroed preamplifier stages; latch at L 0.15 um (doc/notes/calibration-strongarm-regeneration.md).
     - ``make review-comparator`` (20 samples at tt, ss_m40_1v62, ff_m40_1v98); cal row at ss_m40_1v62
     - StrongARM alone: offset sigma 2.90, 2.21 and 3.39 mV, decision 0.69 to 0.73, 1.57 to 1.77 and 0.45 to 0.48 ns. Behind the preamplifiers the whole mismatch share of the cal error is 0.27% sigma at tt.
   * - R7
     - With 32 dB of gain the output side limits IIP3 near -18.6 dBm.
     - risks iip3
     - Gain held near 28 dB.
     - iip3_transistor row in CI; the model's iip3 row
     - Transistor IIP3 -12.33 dBm at tt in the first build (slope runs at -38 and -41 dBm per tone gave -12.69 and -13.13 dBm). On the redrawn and re-tuned core the iip3_transistor row reads -12.21 dBm at tt (slope 2.68), and the iip3 row, judged on the real-number model at the held code, reads -13.51 dBm at worst (ss_125_1v62); both are met (CI of commit 9fae738). D9 lists what the slow corners still risk.
   * - R8
     - A 20 pF decap resonates with the package near 1.1 GHz with Q up to 14.
     - risks stability
     - 48 pF of damped decap plus 15 pF undamped, bias rails bypassed.
     - stability row in CI (package inside the two-port, codes 0 and 63)
     - Met: K at least 8.08, delta at most 0.859.
   * - R9
     - A fault on the 80-run cal row and ten calibrations elsewhere overrun CI's time.
     - minor
     - Faults will aim at rf and stability; CPU time measured per bench.
     - ``make review-cpu``; the CI log
     - CPU seconds of one run at tt: rf 33, stability 3, cal 31, power 31, twotone 66, macro 84 (its 1 us and 10 us ramps), startup 6. A whole signoff run: 52 CPU minutes, 7 minutes on 8 cores, about 41 CPU minutes of it the cal row (first build). With the extracted core, the crossings and the core's configuration, a whole ``bash .ci/run`` took 111 CPU minutes and 16 minutes on 8 cores. Four faults are planted: the layout's, aimed at LVS, and three aimed at short rows (the mixer switches at 1 um, caught by the model's iip3 row at ss_m40_1v62; the Rgm strips at the kit's narrower width, caught by the gain row; a one-cycle slip in the settling count of bowcap_cal, caught by the logic bench).
   * - S1
     - gain, S11 and NF are judged on the schematic core, never on the extracted one.
     - risks gain, s11, nf
     - lna_core is drawn; every bench of signoff/bowcap.toml and signoff/crossings.toml simulates its extraction, and signoff/lna_core.toml (kind analog) holds DRC, LVS, the extraction and the core's own gain row.
     - gain, s11 and nf rows in CI; signoff/lna_core.toml in CI
     - See B1. The core's gain with bench-fed bias is 24.67 to 26.96 dB at tt_27_1v80, ss_125_1v62 and ff_m40_1v98 (doc/runs/lna_core.table.md).
   * - S2
     - S11 read from the file sees an extra 50 ohm on MIX and hides feedback through S12.
     - risks s11
     - S11 from the input admittance with port 2 open, y11 - y12 y21 / y22 (measure/twoport.py).
     - tests/test_measure.py, test_rc_input_match (non-zero S12, terminated S11 differs by more than 1 dB); the rf bench's Touchstone files of the CI run
     - Test passes. On the design the port-2-open S11 reads up to 0.31 dB worse than the terminated one (-9.73 against -10.04 dB at ff_m40_1v98), and the row is judged on the former.
   * - S3
     - A slow ramp with rst_n released at 0.9 V lets the search finish below 1.62 V.
     - risks function, cal_accuracy
     - rst_n must stay low until VDD has reached 1.62 V, and the wait starts at its release (README, interface).
     - function_slow_ramp row in CI (10 us ramp, tt)
     - Met: 29.40 dB, code 26, released at 9.02 us.
   * - B1
     - The schematic's wire estimates leave out the MIM bottom plates and M1's gate resistance; Cin's plate alone takes S11 to -7.31 dB.
     - blocks s11, nf on the extracted core
     - Every bottom plate, wire and M1's gate and source resistance were put in the schematic as marked estimates while the stages were resized (doc/notes/amplifier-layout-estimates.md), then lna_core was drawn (layout/lna_core.py) and the estimates came out of the schematic.
     - gain, s11 and nf rows in CI on the extracted core; signoff/lna_core.toml (DRC, LVS, extraction, core_gain)
     - Redrawn and re-tuned core (CI of commit 9fae738): gain 26.02 to 29.40 dB, S11 -10.54 to -12.40 dB, NF 2.69 to 4.62 dB. DRC and LVS clean. NF misses at ss_125_1v62 (B3, D4).
   * - B2
     - G sat at 11 to 16 mS, under the source's 20 mS, so S11 missed at the fast, hot, low-supply crossing.
     - blocks s11 at a crossing
     - Wider M1 in 144 fingers of 3.5 um, smaller Cin (16 pF), Rb of 348 ohm, Cf 6.5 um (doc/notes/amplifier-sizing-with-estimates.md).
     - s11 row in CI; crossing_s11 row of signoff/crossings.toml; ``make crossings``
     - With the estimates, G 17.0 to 24.9 mS and B 9.1 to 12.1 mS at corners and crossings; ff_125_1v62_high at 17.0 mS and 12.1 mS is just outside the budget. Redrawn and re-tuned core: S11 -10.54 to -12.40 dB at the corners and -8.63 to -14.21 dB at the crossings, B 7.8 to 11.4 mS (D7).
   * - B3
     - NF at ss_125_1v62 has no room under the power limit once B1 is counted.
     - risks nf
     - Three attempts on different levers, each in doc/notes (input capacitance, AC-coupled stage 2, input current density), and the match against noise trade.
     - nf row in CI
     - Missed: 4.62 dB on the redrawn core at ss_125_1v62 (CI of commit 9fae738), 5.16 dB on its resistance extraction (``make review-rc``). The row stands in signoff/pending as pending, after four attempts on the drawn core (D4).
   * - B4
     - The DAC cascode bias collapses and several bias and load devices leave saturation at the slow corners.
     - risks cal rows, s11
     - Resistor-set DAC cascode, VBPC from a divider, 11 always-on units of 3.05 uA, wider feed cascodes (doc/notes/bias-headroom.md); headroom bench.
     - ``make review-headroom`` (doc/runs/headroom.txt)
     - The budget of 50 mV is not met everywhere (schematic, since the bench probes devices by their schematic names): XMCP keeps 30 mV at ss_125_1v62, and eight codes above the held code the load's main device keeps 23 mV (ss_125_1v62), 17 mV (ss_m40_1v62) and 43 mV (tt_125_1v62), and a gm_cal feed cascode 31 mV (ff_125_1v62_low). At the held code every other case keeps 36 mV or more, and ss_125_1v62_low is -97 mV (C1). Listed in signoff/pending.
   * - B5
     - The DAC range ran out at both passive crossings.
     - risks cal_accuracy at crossings
     - The DAC unit and always-on count above; the held code is judged at every crossing.
     - crossing_code and crossing_cal_accuracy rows of signoff/crossings.toml; ``make review-crossing-samples``
     - Held codes 21 to 33 over the 80 samples of the corners in CI, and 16 to 57 at the crossings (one run each); replica error -4.83 to +5.95% at the crossings. Over 20 samples a crossing (doc/runs/crossing-samples.txt) the codes stay within 14 to 59, but the error reaches -7.13% at ff_125_1v62_high and +7.12% at ss_125_1v62_low, listed in signoff/pending.
   * - B6
     - The two-tone IIP3 depends on the tone level (slope 2.37).
     - risks iip3
     - The twotone bench prints the IM3 slope between its level and 6 dB below it; the cause was traced to a term in vds abs(vds) of the held-on switches in the kit's device model, mostly its velocity saturation (doc/notes/mixer-switch-im3.md); IIP3 is stated at -35 dBm a tone with its slope, and the model is compared there.
     - iip3_transistor row in CI; ``make review-iip3-levels``; the model bench
     - On the redrawn and re-tuned core: -12.21 dBm at -35 dBm a tone (slope 2.68), -15.41 dBm at -50 dBm and -17.19 dBm at -55 dBm (slope 2.11) (doc/runs/iip3-levels.txt). The model gives -12.09 dBm at the same code. On the first drawing the two-tone run gave -6.55 dBm at -35 dBm a tone, and with linear switches -3.19 dBm.
   * - B7
     - A y12 and y21 swap, a unilateral K and NaN inputs passed the measurement tests.
     - risks every RF row
     - Non-reciprocal test network in both port orders, unilateral K decided by abs(S11) and abs(S22), NaN and compressed records refused (doc/notes/measure-unilateral-k.md).
     - tests/test_measure.py
     - 79 tests pass; each of the mutants named in the tests fails at least one of them.
   * - B8
     - No row could fail on the settling wait after a supply ramp, and the macro gain was a peak-to-peak ratio.
     - risks cal_accuracy, function
     - The macro bench prints the replica's gm Rgm error at the code held after the ramp and fits the 2.44 GHz tone.
     - function_cal_accuracy row in CI, every corner
     - See the CI run; the bench's record end at ff_m40_1v98 needed its stop time at twelve digits (doc/notes/measure-wrdata-digits.md).
   * - B9
     - T0 was a constant from one review run that CI never checked.
     - risks cal_accuracy
     - T0 is the midpoint of the corner crossings (0.7717), written once in benches/cal.py with its ratio to the typical crossing.
     - t0_constant row in CI, tt
     - 0.001%.
   * - C1
     - ss_125_1v62 with low res needs about 14.6 mA in M1, which the load cannot carry with headroom.
     - blocks headroom at that crossing
     - That crossing is listed with its figures.
     - ``make review-headroom``; crossings rows
     - Listed in signoff/pending.
   * - C2
     - An LSB of 3.8 to 6.5% at the fast corners with T0 drift of -3.4% reaches 6%.
     - risks cal_accuracy at crossings
     - T0 as the midpoint of the corner crossings; the narrower replica fingers cut the corner drift to 0.9% (doc/notes/calibration-t0-midpoint.md).
     - t0 bench at the corners and crossings
     - Drift within 0.9% at the corners; -5.6% (ff_125_1v62_high) and +5.5% (ss_125_1v62_low) at the crossings.
   * - C3
     - A stage 1 gain window of 3.5 to 4.5 doubles stage 2's noise share at ss_125_1v62.
     - risks nf
     - The window was dropped; stage 1 is sized for NF, stage 2 is AC-coupled on its own bias.
     - nf row in CI
     - See B3.
   * - C4
     - Extraction is capacitance only, so the extracted NF lacks the gate and source resistance.
     - blocks nf (a false pass)
     - Gate strapped at both ends of M1 and a met3 source overlay; the resistance's share is estimated by hand and by a schematic run, and stated beside the extracted NF.
     - rf bench on the schematic with and without the estimates at ss_125_1v62 (doc/notes/layout-core-resistance.md)
     - 0.13 dB by the schematic run (1.18 ohm of gate and 0.2 ohm of source), against 0.1 dB budgeted. The resistance review run (D1, D2, D5) replaces this estimate.
   * - C5
     - 20 samples at seven crossings add 140 calibration transients to CI.
     - risks the CI time
     - One nominal run a crossing in CI; ``make review-crossing-samples`` records the 20 samples; calibration transients halt once HALF is high (doc/notes/calibration-halt-at-half.md).
     - CI time
     - Two whole runs of ``bash .ci/run`` on clean clones: 16 minutes and 111 CPU minutes, then 21 minutes and 147 CPU minutes for the same design. The crossings' rf rows were then kept to ff_125_1v62 and the calibration transient loosened to reltol 1e-3 with the same codes in 12 paired runs (doc/notes/calibration-transient-tolerance.md). With the model, logic and flow benches and three more faults added, runs on clean clones of commits 32eaa4b and a9d9c4b took 13.5 minutes and 87 CPU minutes, then 15 minutes and 100 CPU minutes, with nothing else running.
   * - D1
     - Every source of M1, M2, the stage-2 bias diode and CL returns through one 2 um met2 bus, 164 um to the VSS label, which the capacitance-only extraction hides. A resistance extraction gives 18.6 ohm to M1's sources and 25.9 ohm to M2's; with 10.3 ohm under a shared source node, gain at ss_125_1v62 fell from 24.63 to 17.39 dB and NF rose from 5.33 to 7.30 dB at midscale, and the sources sat at 93 mV, which the replica in gm_cal does not see.
     - blocks gain and nf in silicon
     - M1's source strap wide on met2 and met3 straight to a VSS pin on the nearest edge; stage 2, the diode and CL on a strap of their own joined only at the pin; an RF ground pin beside RFIN.
     - ``make review-rc`` (doc/runs/rc.txt): path resistances and the rf bench on the resistance extraction against the capacitance-only one, tt_27_1v80 and ss_125_1v62
     - Redrawn: each stage returns on its own met2 and met3 strap to its own VSS pin on the bottom edge, the pieces joined by the level above (``joined`` in the configurations), and an RF ground pin beside RFIN. M1's strap is 0.35 ohm from its sources (0.25 ohm of it the 730 diffusion contacts), M2's 1.08 ohm, and the two straps meet only through 1.7 kohm of substrate (``make resistances``). ``make review-rc`` on commit 04121d0: gain -1.49 dB and NF +0.51 dB at tt_27_1v80, -1.44 dB and +0.54 dB at ss_125_1v62, against 0.5 dB and 0.15 dB. An ablation gave VSS 0.79 dB of the gain and 0.14 dB of the NF on the first RF drawing (doc/notes/layout-core-resistance.md). The budget miss is listed in signoff/pending (review_rc).
   * - D2
     - G1 runs from Cin to M1 on a 1 um met2 line for 65 um (17.3 ohm from Cin to the gates by resistance extraction), with the Cf tap near Cin and Rb near M1, so most of it sits in series with the gate inside the loop. M1's own gate resistance is 1.56 to 1.76 ohm, not 1.18 ohm, and the 0.13 dB share of C4 left the line out. Modelled as drawn, NF at ss_125_1v62 is 6.09 dB against 5.33 dB.
     - blocks nf
     - Cin against M1's gate strap, G1 wide on met3.
     - ``make review-rc``
     - Redrawn: Cin sits on M1's gate riser and G1 is a met3 sheet to the gate bars. Cin's plate reads 3.38 ohm from every gate, of which about 2 ohm is Magic's mid-channel gate terminal; the hand estimate is 2.0 ohm (doc/notes/layout-core-resistance.md). Making g1 ideal in the resistance netlist saves 0.23 dB of NF on the first RF drawing.
   * - D3
     - G1 carries 246 fF to ground (Cin's met3 plate 123 to 144 fF, drain and source strips crossing the 3 um met1 gate bars about 38 fF each side, the bars to substrate 21 fF, the line 15 fF) and 51 fF to D1, 60% more than the drawn Cf MIM. Alone they cost 0.34 and 0.16 dB of NF at ss_125_1v62.
     - blocks nf, costs s11
     - Gate bars 0.6 to 1 um wide, drains taken up through vias over the diffusion, so that no met2 crosses a gate bar.
     - gain, s11 and nf rows in CI on the extraction
     - Redrawn with 1 um gate bars and the strips taken up to met3 bands over the diffusion: G1 carries 201 fF to ground and 24 fF to D1 in the capacitance-only extraction of commit 04121d0, against 246 and 51 fF. Cin's met3 plate is still 123 to 144 fF of it, because Cin's top plate is RFIN.
   * - D4
     - The match was never re-tuned on the drawn core. Without the Cf MIM and with Rb at l 2.7 um, one code higher, NF at ss_125_1v62 was 4.72 dB with S11 -8.31 dB; a 2 um MIM with Rb at l 2.2 um gave 4.92 dB with S11 -9.00 dB or better at the corners but -7.75 dB at ff_125_1v62 with high res. The three attempts behind "out of reach" (B3) were schematic runs on earlier sizings.
     - the nf row is not shown out of reach
     - The match re-tuned on the drawn core with the Cf MIM kept, at any size the kit allows; G's split between the capacitive feedback and Rb stated at each corner; three recorded attempts on the drawn core before the row can be called out of reach.
     - nf row in CI; the attempt notes in doc/notes
     - Re-tuned on the drawn core: the Cf MIM at the kit's smallest 1 um, Rb at l 2.4 um, M2 at W 140 at the same current, the tank at 2.6 nH and 22.5 um. Four attempts on the drawn core are recorded (amplifier-nf-attempt-drawn-*.md). NF is 4.62 dB at ss_125_1v62 in CI of commit 9fae738 and 5.16 dB on the resistance extraction, so the nf row stays pending, not out of reach. Rb gives 38 to 63% of G and the capacitive feedback 6.9 to 10.1 mS (doc/notes/amplifier-noise-budget.md).
   * - D5
     - M2's gate path is 42.8 ohm (32 fingers of 8.75 um fed from one end, a 0.3 um met1 riser); with it NF at ss_125_1v62 rose by up to 0.44 dB.
     - costs nf
     - Shorter fingers contacted at both ends, a wide riser.
     - ``make review-rc``
     - Redrawn: M2 in 32 fingers of 4.375 um contacted at both ends, with a met3 riser on Cc2's plate. Cc2's plate reads 13.6 ohm from every gate, most of it Magic's mid-channel gate terminal. Making g2 ideal saves 0.08 dB of NF.
   * - D6
     - C2's supply plate reaches VDD through a 2 um met3 trunk of 4.45 ohm against C2's 46.6 ohm of reactance, and with that resistance the gain at ss_125_1v62 reads 19.71 dB. The tank peaks at 2.515 GHz at tt, 2.400 GHz at ss_125_1v62 and 2.660 GHz at ff_m40_1v98.
     - costs gain, risks the gain row
     - A VDD pin for the inductor beside TANK, C2's plate on a wide stack, the tank centred at tt (about 2.12 nH gained 0.86 dB at 2.44 GHz).
     - gain row in CI; a project row for the lowest gain from 2.40 to 2.48 GHz; ``make review-rc``
     - Redrawn: the tank has its own VDD pin beside TANK on C2's bottom plate, 0.001 ohm from it, and TANK runs straight down from C2's top plate. The tank peaks at 2.459 GHz at tt_27_1v80, and the lowest gain from 2.40 to 2.48 GHz is 25.40 dB at the corners and 22.65 dB at the ff_125_1v62 crossings (gain_band rows, CI of commit 9fae738).
   * - D7
     - The calibration holds gm(Mr) Rgm, and Rb is poly too, so G follows the resistor's corner and temperature: 16.2 to 24.1 mS at the held codes over the corners and crossings. B is 12.5 to 14.5 mS at all seven points against 12 mS, and S11 at ff_125_1v62 with high res is -8.19 dB. A fixed code 32 gave the same S11 as the calibration at the three points tried.
     - risks s11 at the crossings
     - B at most 12 mS at every corner and crossing on the extracted core; the datasheet says what the calibration holds.
     - s11 rows in CI; crossing_s11 row of signoff/crossings.toml
     - B is 7.8 to 11.4 mS at the held codes over the four corners and seven crossings, and S11 -10.54 dB or better at the corners and -8.63 dB or better at the crossings (CI and ``signoff sim`` of rf at the crossings). The datasheet states that the calibration holds gm(Mr) Rgm, so G follows the poly.
   * - D8
     - The I to 2I step samples Mr at inversion levels that differ by corner, so T0 drifts 5.5% at the crossings whatever the constant: the extreme crossings are 0.7287 (ff_125_1v62 high) and 0.8145 (ss_125_1v62 low), and T0 is already their midpoint.
     - risks cal_accuracy at the crossings
     - A smaller step (a step of kI moves T0 by about k s / 2, s the slope of ln gm against ln I) with the preamplifier and comparator offset budget scaled to it.
     - cal rows; ``make review-crossing-samples`` within 6% over 20 samples
     - Open, for the work that follows. The 20-sample crossing record stays in signoff/pending (B5).
   * - D9
     - The transistor IIP3 misses -15 dBm at the slow corners below -51 dBm a tone (-15.18 dBm at -51 dBm and -16.92 dBm at -55 dBm at ss_125_1v62), and the model's IIP3 error against the transistors at -35 dBm changes sign across the corners (+4.0, -1.0, +0.85 and -6.7 dB at tt, ss_125_1v62, ss_m40_1v62 and ff_m40_1v98).
     - risks iip3
     - A transistor two-tone row at every corner at a stated level, the level sweep recorded at the slow corners, the switch fitted with its v|v| term at the tone level, second-order interaction in the model, and the model compared with the transistors at every corner.
     - those rows
     - Open, for the work that follows.
   * - D10
     - model_gain compares the model with the transistors only at codes 0, 16, 32, 48 and 63 with HALF low, where the model's tables are exact. At the held code with HALF high the difference is -0.22, -0.21, -0.46 and -0.05 dB.
     - risks model_gain
     - The held code and codes between the table points in the row.
     - model_gain row
     - Open, for the work that follows.
   * - D11
     - A code held from -40 C to 125 C, and the crossing ss_125_1v98 with res and cap high, fail the nf row.
     - risks nf
     - Stated in the README, datasheet and pending list.
     - none run here
     - Documented, circuit unchanged.
