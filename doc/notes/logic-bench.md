# Logic bench and reset test

bowcap_cal is checked in Icarus by two command benches with no corner. The `logic` bench is a self-checking testbench that closes the calibration loop through the model, and the `reset` test starts the logic from time zero in reset. Both are run by `python3 tests/logic/run.py logic` and `python3 tests/logic/run.py reset`, which compile with `iverilog -g2012` and write their build products and logs to $SIGNOFF_DIR, or to build/logic and build/reset when run by hand. The rows logic_bench and logic_reset read the figures failures and unknown_outputs.

The runner prints `name = number` lines and exits with status 0 whenever every simulation finished and printed its figures, so a failing case shows in the figures and not as a crash. It exits non-zero without figures when iverilog or vvp is missing, a source or parameter file is missing, compilation fails, or a simulation stops before its last line (the model's $fatal included).

## Logic bench

The testbench (tests/logic/logic_tb.sv) clocks bowcap_cal at 16 MHz and drives en and rst_n at the falling clock edge, so no input changes on an active edge. The runner compiles it once with rtl/bowcap_cal.sv and model/bowcap_model.sv, and simulates it once for every parameter file in model/params (tt_27_1v80, ss_125_1v62, ss_m40_1v62 and ff_m40_1v98), passed as `+params=FILE`.

### Comparator and model

At time zero the model is swept over every code, with half low and with half high, and the bench keeps the two tables of gmr_ratio. The comparator is cmp = gmr_ratio > target, with target = 1 + offset and gmr_ratio taken from the tables at the code and half that bowcap_cal drives. It decides on the rising edge of strobe, and cmp changes 20 ns later, which is the input delay that the flow allows for cmp. cmp then holds until the next strobe, like the output latch of the strongarm cell, and it is unknown until the first strobe. The logic reads it on the edge on which strobe falls, one period after the decision, so a logic that read it on the edge that raises strobe would see the previous decision.

### Best code

The best code is the one whose gmr_ratio with half high is nearest the target. An ideal search keeps a bit while the half-low value is at or below the target, so it ends on the highest code whose half-low value does not exceed the target, and that code's held value (half a unit higher) is within one code of the best on any rising model. The held code must therefore be within 1 LSB of the best code. With cmp stuck high or low it must be exactly 0 or 63.

### Checks

| Check | Pass condition |
|---|---|
| Edge table | at every falling clock edge, code, half, cal_en, step, az, strobe and done equal a reference of the edge table in the note Calibration logic (section Sequence), whose code follows the cmp read at E24 to E44 |
| Asynchronous reset | 1 ns after rst_n falls, every output is at its reset value |
| cmp at a decision | 0 or 1 at E24, E28 up to E44 |
| Time to done | done rises at most 80 edges after E0, counted from the last restart |
| Held code | four cycles after done, within 1 LSB of the best code (exactly 0 or 63 when cmp is stuck) |

Edges are counted as in the edge table. An edge that sees en or rst_n low returns the reference to the reset values, and the next edge that sees both high is a new E0. A case fails when any check fails, and the case is printed on stderr in one line with its first sequence mismatch.

### Cases

Every parameter file runs the same 149 cases.

| Cases | Number | Target |
|---|---|---|
| Held value of every code | 64 | gmr_ratio of the code with half high |
| Decision threshold of codes 1 to 63 | 63 | gmr_ratio of the code with half low, which ties the best code between two |
| Beyond the range | 2 | 0.05 below code 0 with half low, 0.05 above code 63 with half high |
| Comparator offset | 5 | 0.97, 0.99, 1.00, 1.01, 1.03 |
| en low for 1 to 3 edges, then high again | 7 | changed from the held value of code 12 to that of code 49 or back while en is low |
| rst_n low for 0 to 2 rising edges, then released | 6 | changed as for en |
| cmp stuck high and stuck low | 2 | |

en falls in the settling wait, in the B5 trial, at the B5 decision, after the B4 decision, in the B1 trial, at the B0 decision, and while the code is held. rst_n falls 5 ns after a falling clock edge, in the wait, in the B5, B4 and B2 trials, while strobe is high for B0, and while the code is held. A reset with no rising edge is released 20 ns later, and the others at a falling edge.

### Figures

| Figure | Meaning |
|---|---|
| corners | parameter files run |
| cases | cases over all parameter files |
| edges | output comparisons over all parameter files |
| failures | failing cases |
| model_out_of_order | codes at which gmr_ratio does not rise from half low to half high to the next code |

## Reset test

The reset test (tests/logic/reset_tb.sv) holds two instances of bowcap_cal in reset from time zero while clk toggles. `early` has en high throughout, as when EN rises with the supply, and `late` has en low until two cycles after release. Each instance's cmp is unknown until its first strobe, as the comparator's latch is after power-up, and is then a fixed pattern. rst_n is driven low by the testbench at time zero, so Icarus sees its fall from X and runs the reset branch before any clock edge.

Every output bit (code[5:0], half, cal_en, step, az, strobe and done) of both instances is counted when it is X or Z at 15 ns, before the first clock edge, at the end of four cycles of reset, and at any falling edge in the 60 cycles after release, within which both calibrations finish and hold. unknown_outputs is the sum of the three counts, and every unknown bit is printed on stderr. done gives the number of instances that finished, and samples the number of sampling times.

## Planted fault

fault_logic (tests/faults/fault_logic.patch) ends the settling wait when the count equals SETTLE_CYCLES rather than SETTLE_CYCLES - 1. The B5 trial then starts at E21 and done rises at E45. The held codes and the time to done still pass, so the fault is caught by the edge-table check alone.

## Results

With the model and the four parameter files in model/params (`make model-params`, extracted core):

| Run | corners | cases | edges | failures | model_out_of_order |
|---|---|---|---|---|---|
| rtl/bowcap_cal.sv | 4 | 596 | 32724 | 0 | 0 |
| with fault_logic | 4 | 596 | 33320 | 596 | 0 |

| Run | unknown_outputs | samples | done |
|---|---|---|---|
| rtl/bowcap_cal.sv | 0 | 62 | 2 |
| with fault_logic | 0 | 62 | 2 |

The figures were printed by `python3 tests/logic/run.py logic` and `python3 tests/logic/run.py reset` in the project, and again in a copy after `patch -p1 < tests/faults/fault_logic.patch`. The logic bench took 20 to 23 CPU seconds, nearly all of it in the model, which is evaluated 128 times a parameter file and solves its nodal matrix three times an evaluation. The reset test took 0.2 CPU seconds.

## Not covered

- The RTL is simulated without delays. Timing is the flow's, and the Verilator build used in the cosimulation is not run here.
- en and rst_n change only between clock edges, and en is not driven to X. Metastability of en, which must come from the clock domain of clk, is not modelled.
- The comparator has an offset and a fixed decision time only, with no noise or slow decision.
- The model is read only as gmr_ratio against code and half, at the four corners' parameter files, without mismatch.
- A held code one LSB from the best passes the held-code check, but the edge-table check still holds the code to the cmp that was read.
