# DAC range

The held DAC current is (A + code + 0.5) units, with A always-on units and HALF adding the half unit after the search. The first build (24 always-on units of 2.35 uA) held code 63 at ss_125_1v62 with low res, still short, and code 0 at ff_m40_1v98 with high res (-5.24%).

## Currents designed for

The t0 bench gives the IDAC current at the crossing with an ideal DAC, so it sets the range directly. These are the first build's M1, Mr and Rgm (M1 at 64 times IDAC, 7.9 mA at tt):

| Corner | IDAC at the crossing (uA) |
|---|---|
| ff_m40_1v98_high | 58.5 |
| ss_m40_1v62 | 90.3 |
| ff_m40_1v98 | 91.8 |
| ff_125_1v62_high | 109.6 |
| ss_m40_1v98 | 109.5 |
| ss_125_1v62 | 120.2 |
| tt_27_1v80 | 123.5 |
| tt_125_1v62 | 151.6 |
| ff_125_1v62_low | 196.7 |
| ss_125_1v62_low | above 200, listed |

A unit of 3.05 uA and 11 always-on units put code 4 at 47 uA and code 59 at 216 uA, about 20% below the lowest and 10% above the highest current. The DAC diode (five units, XMRU at 1.525 times IREF) sets the unit. If M1's current changes, the unit should follow it in proportion.

## Cost

A coarser unit doubles as a larger step over the 16 codes that the headroom budget covers, and raises the quantization share: half a unit is 2.0% of gm at ff_m40_1v98_high and 1.3% at ff_m40_1v98.
