# Tolerance of the calibration transient

The calibration deck (benches/calibrate.py, `calibration_deck`) sets `.options reltol=1e-3` after its preamble, which overrides the configuration's reltol of 1e-4 for that transient alone. The replica's operating point deck in benches/cal.py, which gives gmr_error_pct at the held code, keeps 1e-4. The same transient serves the cal, rf, twotone and power benches, so all of them calibrate at the looser tolerance.

## Paired comparison

Each row was run twice with `signoff sim signoff/bowcap.toml cal -j 1 --corner CORNER --samples N`, once from the project as committed (reltol 1e-4) and once from a copy with the option line (reltol 1e-3). Nominal rows used `--samples 0` and sample rows `--samples 4`. Both copies used the same cosim library. The runs were paired: each sample had the same seed and header in both, and the replica deck gave the same gm(Mr) and Rgm at the same code. CPU is ngspice's transient analysis time (`rusage trantime`) of the calibration transient, with the two runs of a pair running side by side.

| Corner | Sample | Code at 1e-4 | Code at 1e-3 | done_cycles at 1e-4 and 1e-3 | gmr_error_pct | CPU s at 1e-4 | CPU s at 1e-3 |
|---|---|---|---|---|---|---|---|
| tt_27_1v80 | nominal | 30 | 30 | 44, 44 | -0.592 | 52.4 | 28.6 |
| ss_125_1v62 | nominal | 31 | 31 | 44, 44 | 1.982 | 41.9 | 28.2 |
| ss_m40_1v62 | nominal | 23 | 23 | 44, 44 | -0.727 | 60.0 | 33.3 |
| ff_m40_1v98 | nominal | 31 | 31 | 44, 44 | -1.019 | 54.3 | 32.2 |
| ss_125_1v62 | 1 | 32 | 32 | 44, 44 | 1.429 | 45.1 | 25.8 |
| ss_125_1v62 | 2 | 30 | 30 | 44, 44 | 1.757 | 42.7 | 29.1 |
| ss_125_1v62 | 3 | 30 | 30 | 44, 44 | 1.159 | 45.2 | 28.4 |
| ss_125_1v62 | 4 | 32 | 32 | 44, 44 | 2.347 | 43.5 | 28.9 |
| ff_m40_1v98 | 1 | 33 | 33 | 44, 44 | -1.020 | 50.1 | 34.4 |
| ff_m40_1v98 | 2 | 30 | 30 | 44, 44 | -0.677 | 51.1 | 31.4 |
| ff_m40_1v98 | 3 | 30 | 30 | 44, 44 | -1.577 | 44.2 | 30.5 |
| ff_m40_1v98 | 4 | 33 | 33 | 44, 44 | 0.197 | 43.3 | 28.0 |

Every code and every done_cycles agreed, so gmr_error_pct agreed to all printed digits. The 12 transients took 574 CPU seconds at 1e-4 and 359 at 1e-3, 38% less, with about 55% as many time points. With the same saving over the 80 transients of the cal rows, CI would spend about 24 CPU minutes less, an estimate that leaves out the other benches that calibrate.

The power bench averages the supply current over the same transient after done. At tt_27_1v80 (`signoff sim signoff/bowcap.toml power -j 1 --corner tt_27_1v80 --samples 0`) it gave -11.79558 mA (21.232 mW) at both tolerances, and its transient took 52.3 CPU seconds at 1e-4 and 31.8 at 1e-3.

## Comparator at the decisions

The comparator inputs were recorded at the rising STROBE of each of the six decisions, in `signoff sim signoff/bowcap.toml cal -j 1 --corner ss_125_1v62 --samples 4`. This was done at both tolerances, with v(xtop.inp), v(xtop.inn), v(xtop.xgm.sp) and v(xtop.xgm.sn) saved. At the last bit (B0) the differences were as follows.

| Sample | INP - INN at 1e-4 (mV) | INP - INN at 1e-3 (mV) | SP - SN at 1e-4 and 1e-3 (mV) |
|---|---|---|---|
| 1 | 13.20 | 13.16 | 0.470, 0.469 |
| 2 | 11.67 | 11.61 | 0.633, 0.633 |
| 3 | 7.17 | 7.15 | 0.493, 0.493 |
| 4 | 26.96 | 26.93 | 0.778, 0.777 |

Over all 24 decisions the looser tolerance moved INP - INN by at most 0.09 mV and SP - SN by at most 0.003 mV. The smallest difference at any decision was 2.5 mV at INP - INN (B5 of sample 4). A bit can flip only in a sample whose comparator input lands within about 0.1 mV of its own threshold, and the two tolerances then choose between two neighbouring codes.

## Reading the code at the halt

B0 falls on the same edge on which HALF rises, and the bench reads both at the point before the halt. At 1e-3 that point lies earlier in the edge, so HALF read 1.08 to 1.85 V (1.28 to 1.91 V at 1e-4), which is still above VDD/2 in every run. A point earlier than VDD/2 would stop the bench with "HALF is low after done" and cannot give a wrong code, because B0 and HALF are driven by equal ramps.

## Decision

The calibration transient runs at reltol 1e-3. Because no code differed, reltol 3e-4 was not tried.
