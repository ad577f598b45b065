# Drift of T0

T0 is gm(Mr) times Rgm at the crossing of I Rgm = VGS(2I) - VGS(I). The EKV estimate moves it only from 0.785 to 0.807 over the corners. The kit's nfet_01v8 does not follow that estimate, because T0 rises with current density at every corner and the crossing current moves with the corner. The cal bench holds gm(Mr) Rgm at the typical crossing (T0 in benches/cal.py), so every other corner is off by its own crossing.

## Crossings of the current design

Mr is W 43.75 L 0.15 nf 5, five of M1's 40 fingers, and Rgm is 77.9 ohm at tt. The t0 bench without mismatch gives:

| Corner | T0 | Against tt | Feed current (uA) |
|---|---|---|---|
| tt_27_1v80 | 0.7856 | 0 | 972 |
| ss_125_1v62 | 0.8024 | +2.1% | 940 |
| ss_m40_1v62 | 0.7842 | -0.2% | 680 |
| ff_m40_1v98 | 0.7592 | -3.4% | 730 |

The previous replica (W 35 L 0.18 with Rgm at 100 ohm) crossed at 0.8343 at tt and at -1.6%, -3.1% and -0.8% at ss_125_1v62, ss_m40_1v62 and ff_m40_1v98 (the last before the second preamplifier stage, which moved tt by +0.2%). For that replica the bare device (two diode copies of Mr at I and 2I on the same Rgm strips, ideal currents) agreed with the bench within 0.3% at every corner.

## Length of M1

The bare-device crossing for other lengths at the W/L of the L 0.18 replica (194) and Rgm of 100 ohm:

| L (um) | T0 at tt | ss_125_1v62 | ss_m40_1v62 | ff_m40_1v98 | Spread |
|---|---|---|---|---|---|
| 0.15 | 0.8115 | +1.7% | -0.4% | -4.7% | 6.4% |
| 0.18 | 0.8343 | -1.4% | -3.4% | -0.5% | 3.4% |
| 0.25 | 0.8298 | -0.2% | -2.8% | -0.1% | 2.8% |
| 0.35 | 0.8235 | +0.1% | -2.8% | -0.2% | 2.8% |
| 0.50 | 0.8171 | +0.3% | -2.7% | -0.5% | 3.1% |

A longer M1 gains only 0.6% of spread, because ss_m40_1v62 stays 2.7 to 2.8% low at every length from 0.25 um. Its crossing sits at about 500 uA against about 780 uA elsewhere, since Rgm is high there and the cold, slow device reaches the target gm at less current. L 0.15 is worse than L 0.18, with ff_m40_1v98 4.7% low.

## What the circuit can do

With one replica at I and 2I and Mr fixed by M1, the crossing current is set by Rgm and M1's W/L, so the sampling circuit has no term that tracks the corner. The remaining choice is T0 itself. Taken midway between the highest and lowest crossings (0.7808 for the current design) instead of at tt, it would hold the drift to about +-2.8% at every corner, and a typical part then reads 0.6% above it. At L 0.18 the same choice gave about +-1.7%.
