# T0 as the midpoint of the corner crossings

The cal bench judges gm(Mr) Rgm against one constant, T0 in the cal bench. It is the midpoint of the lowest and highest crossings at the four corners, 0.7834, between ff_m40_1v98 (0.7597) and ss_125_1v62 (0.8070), which holds the drift to about 3.0% at every corner instead of 3.5% from the typical crossing. The typical crossing is 0.7870, so T0 is 0.9954 of it. The t0 bench prints constant_error_pct, T0 against 0.9954 times the crossing that it measures, and the project row t0_constant holds it within 0.5% at tt_27_1v80. These crossings come from the schematic, in runs of the t0 bench without mismatch after the bias and feed changes.

The crossings of the ranges reach further. ff_m40_1v98_high crosses at 0.7303, 6.8% under T0, because its crossing current is the lowest (58.5 uA of IDAC) and Mr sits nearest weak inversion there. That crossing misses the 6% budget on drift alone. Feeds of unequal size would narrow the drift, since the crossing of I Rgm against VGS(I + kI) - VGS(I) tends to 1 for small k in both inversion regions, but that changes the plan's comparison of I against 2I.
