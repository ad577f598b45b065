# Input susceptance of the first stage

S11 is limited by the ratio of input susceptance to conductance, B/G, not by the input resistance. The review deck (zin) gives Zin of 44 - j31 ohm at tt_27_1v80 and 50 - j34 ohm at ss_125_1v62 at 2.44 GHz, so B/G is 0.7, and S11 is -9.7 to -10.5 dB over the corners.

## Where the susceptance comes from

With Yf the feedback admittance (Cf, Cgd1 and Rb), Yd the rest of the drain node and M1's own two-port, the nodal solution matches the simulated Zin within 2 ohm. Taking Cf and Cd as the feedback and drain capacitances, gd as the drain conductance and G as the input conductance, the ratio splits into three terms:

B/G = w Cgs1 / G + w Cd / gm1 + gd / (w (Cd + Cf))

Rb lowers it by about (1/Rb) gm1 / (w (Cd + Cf)). Measured at ss_125_1v62 for M1 at W 420 L 0.15 (before the final sizing):

| Part on D1 | G (mS) | C (fF) |
|---|---|---|
| M1 with its gate grounded | 3.20 | 265 |
| Load (main device and cascode) | 1.61 | 161 |
| M2 and M3 | 0.11 | 297 |
| CL MIM, wire | 0 | 406 |
| Rb | 0.58 | 0 |

M1's gate capacitance from its Y-parameters is 503 fF at W 420 um, of which 99 fF is Cgd. The operating point's cgg (306 fF) leaves out overlap and fringe capacitance, so estimates from cgg put B/G near 0.55 when the circuit gives 0.8. The first term, w Cgs1 / G, is then the largest, about 0.49. A wider M1 raises it in proportion, which is why W 350 um was kept (see amplifier-nf-attempt-wide-input.md).

## Supply impedance

The damped decap alone left VDD at about 10 ohm at 2.44 GHz. Stage 2's signal current returns through VDD, and the load and the bias bypass couple that bounce back to D1. With VDD shorted by an ideal capacitor, the conductance at D1 fell from 5.1 to 3.7 mS at tt_27_1v80 and S11 improved by 1.1 dB. lna_core now carries 15 pF of undamped decap. The eight damped sections have two strips each (about 50 ohm), so the package resonance moves to about 0.9 GHz with a Q near 0.75 and VDD is about 4 ohm at 2.44 GHz. With M1 at W 420 um, 20 pF of undamped decap on the old sections gave 0.66 dB of S11 at tt_27_1v80. The 15 pF kept with the stronger damping gives back 0.07 dB of that at the worst corner, and k_min stays above 8 at codes 0 and 63.

## Coupling capacitor

Cin's reactance is in series with the input, so 22 pF added about -j3 ohm, a tenth of the imaginary part. Cin is now 45 pF, which gave 0.3 dB of S11 and 0.05 dB of NF.

## Earlier steps

The first sizing (M1 W 280 um at L 0.15 um, Cf 220 fF, CL 72 fF, load cascode W 8 um a unit) gave 36 - j31 ohm at tt. L1 was raised to 0.18 um to halve gds1, the cascode was narrowed to W 4 um and Rb set to 2.2 kohm, which reached B/G of 0.70 at tt and 0.78 at ss_125_1v62. The second pass went back to L 0.15 um for the noise and recovered the match through the supply decap, Cin, a smaller Cf (60 fF, with Cgd1 near 100 fF) and Rb of 1.1 kohm.
