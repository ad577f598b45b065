# Reset at time zero in the Verilator build

## Symptom

In the first cosimulation run the code bits stayed at 000000 from time zero until the first rising clock edge, although rst_n was low from the start. Midscale (100000) appeared only after that edge.

## Cause

Verilator evaluates the model two-state and starts every flip-flop at zero. rst_n is low from the first evaluation, so the model never sees a falling edge and the asynchronous reset branch does not run. The first rising clock edge runs the block with rst_n low, and only then are the reset values loaded.

## Fix

The library is built with `--x-initial-edge`, which makes Verilator treat the initial value of an edge-sensitive input as a transition from X. The reset now takes effect at time zero, and the code reads midscale about 0.4 ns into the run (d_cosim delay 300 ps, bridge rise 100 ps). The operating point itself still sees all outputs low, because d_cosim emits nothing before its first event.

A bench that holds rst_n high from time zero gets no reset at all. The logic then idles with the code at zero until the first clock edge with en low, which loads midscale. Benches must keep rst_n low until VDD has reached 1.62 V.
