# Stock OpenROAD flow of the calibration logic

bowcap_cal is placed and routed on sky130hd by the kit's stock OpenROAD flow ($FLOW_HOME) at 16 MHz. `python3 flow/run` runs the flow to 6_final, then reads the routing figures from the flow's metrics and times the final netlist with OpenSTA, one corner at a time. It prints `name = number` lines and exits non-zero when the flow, a result file, a metric or a slack is missing. The `flow` bench of signoff/bowcap.toml runs the same command with no corner, and the rows flow_routed, flow_slack_slow and flow_slack_fast read its violations, slack_slow_ns and slack_fast_ns.

## Settings

The flow reads flow/config.mk and flow/constraint.sdc.

| Setting | Value |
|---|---|
| Synthesis front end | read_slang on rtl/bowcap_cal.sv (SYNTH_HDL_FRONTEND = slang), mapped with the tt_025C_1v80 library |
| Clock | clk, 62.5 ns, propagated after the clock tree is built |
| Timing corners | slow: ss_100C_1v60, fast: ff_n40C_1v95 |
| Derate | 0.95 early, 1.05 late |
| Input delay (rst_n, en, cmp) | 20 ns max, 1 ns min |
| Output delay (every output) | 20 ns max, 0 ns min |
| HOLD_SLACK_MARGIN | 0.1 ns |
| Die and core | 70 x 70 um die, core from 5 to 65 um |
| PLACE_DENSITY | 0.5 |
| NUM_CORES | 2 |

The input delays stand for the register outside the macro that drives en and rst_n on the same clock, and for cmp the strobe output, the kit buffers and the comparator latch's decision, which took at most 2.2 ns at ss_m40_1v62. The output delays leave 20 ns of each cycle to the kit buffers and the analog blocks.

rst_n is timed as if it were released by a register on clk, so its recovery and removal checks are included. Its removal check is the worst hold path at the slow corner.

The flow writes one SPEF (OpenRCX, its single extraction corner), and both corners are timed with it. The router's DRC count is the only layout check. The flow's own `make lvs` fails as installed and is not run, and the GDS is not checked by KLayout or Magic here.

Every run works in an empty folder: build/flow when run by hand, and a folder named flow inside $SIGNOFF_DIR under signoff. Synthesis leaves yosys-abc folders behind, so TMPDIR points to a short folder under /tmp that the run removes at its end (logic-flow-abc-echo.md gives the reason for the short path).

## Figures

| Figure | Value |
|---|---|
| violations (routing DRC plus antenna nets) | 0 |
| setup_slow_ns | 40.21 |
| hold_slow_ns | 0.138 |
| slack_slow_ns | 0.138 |
| setup_fast_ns | 41.76 |
| hold_fast_ns | 0.296 |
| slack_fast_ns | 0.296 |
| cells | 211, of which 46 tap cells and 26 flip-flops |
| cell area | 1659 um2 on a 3416 um2 core |

The figures were made by `python3 flow/run` from the project's root and again, identical, by `signoff sim build/flowhelper/bowcap_flow.toml flow --corner tt_27_1v80`, a copy of signoff/bowcap.toml with the flow bench added. The detailed router cleared its 68 violations of the first iteration by the fourth. The flow found no hold violation to repair.

## CPU time

Three whole runs on two cores, measured with /usr/bin/time, took 224 to 300 CPU seconds (user plus sys), one by hand and two through signoff sim. The last, on the files as they stand, took 262 s user, 18 s sys and 210 s of wall time. Most of it is the router's pin access, which runs once in global and once in detailed routing at about 70 CPU seconds each.
