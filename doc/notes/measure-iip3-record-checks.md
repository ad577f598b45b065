# Record checks in iip3_dbm

Two checks in the first version of `intermod.iip3_dbm` were wrong, and the tests caught both.

The record had to span two beat periods of the tones (100 ns at 20 MHz spacing), but a 100 ns record sampled at 5 ps spans 99.995 ns and was refused. Mixing products are 20 MHz apart, so one beat period is enough to separate them in the least-squares fit. The limit is now one beat period, with 1% slack.

A record with no third-order product at all was accepted. The least-squares fit of a clean synthetic record leaves a residual near 1e-16 V, so the floor derived from the residual was below the rounding-level amplitudes that the fit gives the absent products, and the IIP3 came out near +150 dBm. A product must now also exceed 1e-9 of the larger fundamental (-180 dBc), which no simulated record reaches.

A compressed record was accepted as long as the fundamentals stayed above the third-order products. A tanh stage driven to 0.9 of its rail gave IM3 near -20 dBc and an intercept that no longer extrapolates. The record is now refused when either product is above -40 dBc, where a cubic has compressed its fundamentals by 0.26 dB and the intercept reads 0.13 dB low. The first build's IIP3 of -12.33 dBm at -35 dBm a tone puts its products at -45 dBc. A NaN in the record, its time or the tone level is refused as well, and the tests feed each.
