# Record checks in iip3_dbm

Two checks in the first version of `intermod.iip3_dbm` were wrong, and the tests caught both.

The record had to span two beat periods of the tones (100 ns at 20 MHz spacing), but a 100 ns record sampled at 5 ps spans 99.995 ns and was refused. Mixing products are 20 MHz apart, so one beat period is enough to separate them in the least-squares fit. The limit is now one beat period, with 1% slack.

A record with no third-order product at all was accepted. The least-squares fit of a clean synthetic record leaves a residual near 1e-16 V, so the floor derived from the residual was below the rounding-level amplitudes that the fit gives the absent products, and the IIP3 came out near +150 dBm. A product must now also exceed 1e-9 of the larger fundamental (-180 dBc), which no simulated record reaches.
