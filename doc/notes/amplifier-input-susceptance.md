# Input susceptance of the first stage

## Failure

The first sizing (M1 W 280 um at L 0.15 um, Cf MIM 220 fF, CL MIM 72 fF, load cascode W 8 um a unit) gave an input impedance of 36 - j31 ohm at 2.44 GHz at tt, so B/G was 0.84 and S11 was -8.7 dB. Scaling Cf and CL together did not help. Over a grid of Cf from 128 to 800 fF and CL from 2 to 400 fF, B/G stayed between 0.66 and 1.0, and every point that reached B/G 0.7 had Rin near 25 ohm.

## Cause

The drain node is not a pure capacitance. The gain from gate to drain was -0.5 + j3.3 instead of nearly +j gm/(w C), because the drain carries about 4 mS of conductance at 2.44 GHz (gds1 of 3.7 mS at L 0.15 um, and the short pfet cascode, whose source node is shorted by the 2048 um source device's capacitance at RF). Its total capacitance was about 1.3 pF with Cf, of which M2's gate, the cascode's drain and M1's drain junction are most. With the feedback admittance jwCf(1 - A), the susceptance to conductance ratio is (1 - Re A)/Im A plus Cgs1/(Cf Im A). A negative Re A and a small Im A both raise it.

## Fix

- L1 raised to 0.18 um (W 280 um, 40 fingers of 7 um), which halves gds1 (gm1/gds1 from 17.6 to 36.6) and holds gm1 at 66 mS for 6.3 mA at tt.
- The load cascode is W 4 um at L 0.15 um a unit, half the earlier width, to take capacitance off D1.
- The CL MIM is cut to 32 fF, because M2 and the load already give CL near three times Cf.
- Rb is 2.2 kohm, whose feedback current lowers the input susceptance by about Im A / Rb.

With these, the review deck (zin) gives B/G of 0.70 at tt and 0.78 at ss_125_1v62, with S11 near -9.5 to -10 dB. The ratio of 0.6 is still not met. The remaining terms are Cgs1 and the drain capacitance, so a further step needs a smaller M2 or a lower-capacitance load.
