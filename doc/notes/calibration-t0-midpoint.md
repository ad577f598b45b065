# T0 as the midpoint of the corner crossings

The cal bench judges gm(Mr) Rgm against one constant, T0 in the cal bench. It is the midpoint of the lowest and highest crossings at the four corners, 0.7717, between ff_m40_1v98 (0.7651) and ss_125_1v62 (0.7784), which holds the drift to 0.9% at every corner. The typical crossing is 0.7712, so T0 is 1.0006 of it. The t0 bench prints constant_error_pct, T0 against 1.0006 times the crossing that it measures, and the project row t0_constant holds it within 0.5% at tt_27_1v80. These crossings come from the schematic, in single runs of the t0 bench without mismatch (`signoff sim signoff/bowcap.toml t0 --corner CORNER --samples 0`) with the replica at W 63 in fingers of 3.5 um and Rgm of 62.9 ohm at tt (ss_m40_1v62 crossed at 0.7746).

With the first replica (W 43.75 in fingers of 8.75 um, Rgm 77.9 ohm) the corners crossed between 0.7597 and 0.8070 around a midpoint of 0.7834, and the drift reached 3.0%. The narrower fingers of the present replica hold it to 0.9%.

The crossings of the ranges reach further. With the first replica, ff_m40_1v98_high crossed at 0.7303, 6.8% under its T0, because its crossing current is the lowest (58.5 uA of IDAC) and Mr sits nearest weak inversion there. That crossing misses the 6% budget on drift alone. Feeds of unequal size would narrow the drift, since the crossing of I Rgm against VGS(I + kI) - VGS(I) tends to 1 for small k in both inversion regions, but that changes the plan's comparison of I against 2I.
