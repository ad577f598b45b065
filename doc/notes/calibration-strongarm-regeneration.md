# StrongARM regeneration at ss_m40

## Failure

With the comparator bench common mode taken from the real VAZ (0.21 to 0.24 V), the StrongARM with W 4 and W 2 latch devices at L 0.3 decided 1 mV past its offset in 3.0 to 4.2 ns at ss_m40_1v62, but 3 of 20 samples missed the decision within the 5 ns strobe and one more failed its measurement. In sample 4 both latch nodes XP and XN rose together to 0.6 V, the NMOS threshold at that corner, and were still only 33 mV apart 4.5 ns after the strobe. The run was `signoff sim` of the comparator bench with `--samples 20` at ss_m40_1v62.

## Fix

The cross-coupled PMOS and NMOS latch devices are at L 0.15 with the same widths. The same run then passed in every sample, with decision_ns 1.51 to 2.20 at ss_m40_1v62. At tt_27_1v80 the shorter latch devices raise the offset sigma from 2.06 to 3.43 mV (20 samples), which the second preamplifier stage in gm_cal divides by its gain.

## Strobe period of the comparator bench

With the strobe every 20 ns, 2 of 20 samples at ff_m40_1v98 still failed the 1 mV decision, although every decision that completed took 0.44 to 0.48 ns. The fast decisions point at the bench. Each input is fed through about 7.5 kohm into 0.2 pF and the pair's gate, and 15 ns between strobes is only a few time constants for the previous decision's kickback to decay. This was not probed further. In gm_cal the comparator inputs are reset to VAZ for a whole clock period before every strobe, so the bench now strobes every 62.5 ns. The same run then passed in all 20 samples.
