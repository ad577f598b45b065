# bowcap

bowcap is a 2.4 GHz low-noise amplifier hard macro on SKY130 for the receiver of a wireless microcontroller. It gives at least 20 dB of voltage gain from its input pin into a passive mixer, with an input match near 50 ohm and no gate inductor, from 1.62 to 1.98 V and -40 to 125 C.

The first stage is a common-source nfet_01v8 (M1) matched by capacitive shunt feedback: Cf (a MIM plus Cgd) from drain to gate and a capacitive load CL give an input resistance of (1/gm1)(1 + CL/Cf). Its load is a cascoded PMOS current source, so the input resistance stays positive at every frequency. A res_high_po from drain to gate sets the DC point. The second stage is a cascode (M2, M3) with a tank tuned to 2.44 GHz and a coupling capacitor into two mixer switches held on into their IF loads.

Because the match rests on gm1, a start-up calibration holds it. A 6-bit current-steering DAC sets the load current. A 1:8 replica Mr of M1 is fed at 2I and I, and a constant-gm comparison weighs I Rgm against VGS(2I) - VGS(I), so the replica's threshold and body effect drop out. A preamplifier and a PMOS-input StrongARM give the sign, and a successive-approximation search (rtl/bowcap_cal.sv) sets the code and holds it until EN falls.

```
            VDD ──(package 1 nH, 0.5 ohm, bench)── damped decap
             │                              │
        PMOS load (64 units)            L2, Q 10 (tank_ind, outside the core)
        VBP, VBPC from bias                 │
             │                             TANK ── C2 ── Cc ── MIX ── 2 switches ── IF loads
 RFIN ─ Cin ─┼─ G1 ── M1 ── D1 ── M2 ── M3 (VCAS)
             └── Cf, Rb ──┘  └── CL
 IREF ─ bias ─ dac(code) ─ bias mirrors ─┬─ VBP, VBPC to the load
                                          └─ gm_cal: Mr at I and 2I, Rgm, sampling MIMs, preamp ─ strongarm ─ bowcap_cal ─ code
```

## Results

RESULTS_TABLE

## Tools

The project needs the sign-off command `signoff` installed on the machine: `signoff run signoff/bowcap.toml` judges every row of the specification at every corner, and only its last line SIGNOFF PASS is signed off (SIGNOFF OPEN means that all that failed is listed in signoff/pending). It also needs ngspice 45 with d_cosim, Verilator, Yosys and the SKY130 kit under PDK_ROOT, and Python with scikit-rf and pytest (`.ci/run` installs both).

Two commands do the whole set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make run` | builds the logic for ngspice and runs the macro bench at tt_27_1v80 |
| `make test` | what CI does: the tests, `signoff run` on each configuration in signoff/, and the pending list |

Runs too long for CI are make targets that write their figures, failures too, under doc/runs: `make review-zin`, `review-t0`, `review-comparator`, `review-cpu`. `make plots` redraws the datasheet's plots from the last `signoff run` (it needs matplotlib).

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

Every digital input goes through a sky130_fd_sc_hd buffer or inverter inside the macro. bowcap_cal takes clk (16 MHz), rst_n, en and cmp. rst_n must stay low until VDD has reached 1.62 V, and the calibration starts at the first clock edge that sees en high after that. It holds az high through a 20-cycle settling wait, decides B5 down to B0 in four cycles each, then drops cal_en, raises half and done 44 cycles after it started, and holds the code until en falls. doc/notes/logic-sequence.md gives the edges.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top bowcap.spice |
| rtl/ | bowcap_cal.sv, its d_cosim wrapper and the Makefile that builds it with vlnggen |
| benches/ | ngspice decks and the command benches (Python) that signoff runs |
| measure/ | S-parameter, noise figure and IIP3 extraction on scikit-rf |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| tests/ | tests of the measurement code and the cosimulation; tests/cases holds their inputs |
| doc/ | datasheet, design review, notes on each design failure, review-run records and plots |
