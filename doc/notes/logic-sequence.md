# Calibration logic

bowcap_cal is a successive-approximation search clocked by the 16 MHz bench clock. Every output is a flip-flop, and rst_n is the only asynchronous input. en is sampled on the rising clock edge and acts as a synchronous clear, so the reset values return at the first rising edge that sees en low. en is not synchronised inside the block and must come from the same clock domain.

## Ports

| Port | Direction | Reset and en low | Function |
|---|---|---|---|
| clk | in | | rising edge active |
| rst_n | in | | asynchronous reset, low until VDD has reached 1.62 V |
| en | in | | starts a calibration, holds the result while high |
| cmp | in | | comparator result, high when the current is too high |
| code[5:0] | out | 100000 | DAC code (B5 to B0) |
| half | out | 0 | half unit, high once done |
| cal_en | out | 0 | gm_cal feeds and comparator on |
| step | out | 0 | Mr at 2I |
| az | out | 0 | sampling switch closed |
| strobe | out | 0 | comparator clock |
| done | out | 0 | result held |

## Sequence

Edges are counted from the rising edge E0 that first sees en high with rst_n high.

| Edge | Change |
|---|---|
| E0 | cal_en and az rise |
| E20 | B5 trial: code 100000, step rises, az stays high |
| E20 + 4k + 1 | az falls |
| E20 + 4k + 2 | step falls |
| E20 + 4k + 3 | strobe rises |
| E20 + 4k + 4 | strobe falls, cmp is read: low keeps the trial bit, high clears it. For k < 5 the next bit's trial starts on the same edge with step and az high |
| E44 | B0 decided: cal_en falls, half and done rise |

Here k = 0 for B5 and k = 5 for B0. done therefore rises 44 clock periods after E0 (2.75 us at 16 MHz), and cmp is read on edges E24, E28 up to E44. The code and half are held until en falls.

## Cosimulation

rtl/bowcap_cal_cosim.v wraps the block for d_cosim with in[3:0] = {cmp, en, rst_n, clk} and out[11:0] = {done, strobe, az, step, cal_en, half, code[5:0]}. The shim maps element 0 of each ngspice vector to the most significant bit, so benches/cal_logic.spice lists its inputs as [CMP EN RST_N CLK] and its outputs from DONE down to B0. The library is built by `make -C rtl` with ngspice's vlnggen script into build/cosim/bowcap_cal_cosim.so.

The shim keeps its previous outputs in static storage, so a deck may hold one cal_logic instance only.

| Delay | Value |
|---|---|
| adc_bridge rise and fall delay | 10 ps |
| d_cosim output delay | 300 ps |
| dac_bridge rise and fall time | 100 ps |
| input threshold | vdd/2 |
