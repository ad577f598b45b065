# Tank centre

The first drawn core peaked at 2.515 GHz at tt_27_1v80, 2.400 GHz at ss_125_1v62 and 2.658 GHz at ff_m40_1v98, with L2 at 2 nH and C2 at 26.5 um (1.4 pF). C2 was sized on the schematic, whose wire estimates on TANK and MIX were larger than what the drawing has. About 0.63 pF of the tank's capacitance is not C2: M3's drain, the mixer through Cc, and the wiring.

The tank is now L2 2.6 nH with C2 at 22.2 um (0.99 pF). A larger L2 raises the tank's resistance at Q 10, so every corner gains about 2 dB, and C2 is a smaller part of the tank, so the MIM corner moves the centre a little less. The centre at tt_27_1v80 is set near 2.46 GHz, above the band centre, because the cap-high corners (ss_125_1v62, ff_125_1v62_high) then peak near 2.35 GHz and the cap-low ones (ff_m40_1v98) near 2.61 GHz, which balances the gain at ff_125_1v62_high, the lowest, against ff_m40_1v98, the highest.

Held-code runs of the rf bench's S-parameter deck on the redrawn core, Cf 1 um and Rb l 1.8 um, C2 set for a peak near the given frequency at tt_27_1v80:

| L2 (nH) | C2 (um) | Peak at tt (GHz) | Lowest gain, ff_125_1v62_high (dB) | Gain at ff_m40_1v98 (dB) | Lowest gain in band, corners / crossings (dB) |
|---|---|---|---|---|---|
| 2.5 | 22.96 | 2.459 | 22.98 | 29.47 | 25.69 / 22.46 |
| 2.5 | 22.85 | 2.467 | 23.06 | 29.34 | 25.81 / 22.57 |
| 2.7 | 21.56 | 2.461 | 23.38 | 29.92 | 26.17 / 22.91 |
| 2.7 | 21.46 | 2.468 | 23.45 | 29.81 | 26.27 / 23.00 |
| 3.0 | 19.67 | 2.464 | 23.90 | 30.53 | 26.80 / 23.50 |

The gain from ff_125_1v62_high to ff_m40_1v98 spans about 6.4 dB whatever the tank, because the calibration holds gm1 Rgm and Rgm is poly, so 2.6 nH sits in the middle of the 23 to 30 dB window. The tank also changes the input admittance through stage 2: centring it took B at tt_27_1v80 from 10.3 to 7.0 mS on an earlier match.

The rf bench prints the frequency of the peak gain (peak_ghz) and the lowest gain from 2.40 to 2.48 GHz (gain_band_db), which the gain_band rows hold at 22 dB at the corners and 20 dB at the ff_125_1v62 crossings.
