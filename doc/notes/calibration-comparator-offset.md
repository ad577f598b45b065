# Comparator offset

The calibration needs the comparison referred to the sampling capacitors within about 0.4 mV sigma. A StrongARM alone cannot reach that at a usable size, because pfet_01v8 mismatch is 5.86 mV um per device and the latch devices add to the pair.

## What was measured

`signoff sim` of the comparator bench at tt_27_1v80 with `--samples 20`, a PMOS input pair at 0.35 V common mode:

| Input pair | Latch pair (P and N) | offset_mv sigma | decision_ns |
|---|---|---|---|
| W 16 L 1 | W 2 and 1, L 0.15 | 3.08 | 0.74 to 0.79 |
| W 32 L 1 | W 4 and 2, L 0.3 | 2.06 | 1.27 to 1.41 |

Reaching 0.4 mV by size would take about 800 um2 for each input device, with a gate capacitance of several picofarads that the sampling capacitor would then have to exceed by five times.

## Fix

gm_cal contains a PMOS preamplifier between the sampling capacitors and the comparator. Its outputs are AC coupled to INP and INN through 1 pF, and INP and INN are reset to VAZ while AZ is high, so the preamplifier's own offset is stored on the coupling capacitors. The comparator offset is then divided by the gain from the sampling node to INP, about 4. The preamplifier inverts, so its outputs cross over to keep OUT high when the replica's gm times Rgm is above target. The first run had them uncrossed and decided every trial high.

## Second preamplifier stage

One stage was not enough. The crossing was measured by the t0 bench at tt_27_1v80 with 8 seeded samples, first with mismatch on the StrongARM alone and then on every other device of bias and gm_cal. Mismatch is removed from a device by giving its instance mult=1e12, which the kit uses only in the mismatch term.

| Mismatch on | Preamplifier | mismatch_pct range | sigma |
|---|---|---|---|
| StrongARM only | one stage | -2.32 to 2.05 | 1.53 |
| bias and gm_cal only | one stage | -0.99 to 0.81 | 0.55 |
| StrongARM only | two stages | -0.46 to 0.26 | 0.27 |

These runs had the replica at W 35 L 0.18 and the StrongARM latch at L 0.3. The later L 0.15 latch raised the StrongARM's own offset sigma from 2.06 to 3.43 mV at tt_27_1v80.

The StrongARM dominated because one crossing step of 1 mV on SP moves gm by about 3.5%, and SP sees only half of I Rgm - (VGS(2I) - VGS(I)). gm_cal now contains a second PMOS stage of the same size (tail xpt2, pair xqp and xqn, 16 kohm loads). The first stage is AC coupled to it through 1 pF with its own auto-zero switches, and the second stage drives INP and INN through the 1 pF coupling capacitors. Both stages invert, so the coupling is no longer crossed. The extra current during calibration is one load unit.
