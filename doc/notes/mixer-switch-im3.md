# IM3 of the held-on mixer switches

The IM3 slope below 3 comes from the kit's device model, not from the circuit. The nfet_01v8 card that a mixer switch uses (W 10 um, nf 2, L 0.15 um) gives its drain current a term in vds |vds| about Vds = 0. A symmetric device biased symmetrically must have an odd current that is smooth at Vds = 0, so the term is a model artifact. A term of degree two makes third-order products that grow 2 dB per dB of tone level. At low levels it outweighs the amplifier's cubic, and the two-tone intercept falls as the tones get weaker.

## Two-tone figure against level

`make review-iip3-levels` (doc/runs/iip3-levels.txt), extracted lna_core, tt_27_1v80, calibrated code 30. Each slope is taken between the level and 6 dB below it, as the twotone bench does.

| Tone (dBm) | MIX a tone (mV) | IM3 (dBc) | IIP3 (dBm) | IM3 slope |
|---|---|---|---|---|
| -55 | 11.1 | -82.7 | -13.65 | 1.96 |
| -50 | 19.7 | -77.1 | -11.44 | 2.16 |
| -45 | 35.0 | -70.6 | -9.70 | 2.29 |
| -40 | 62.1 | -64.5 | -7.77 | 2.47 |
| -35 | 110.1 | -56.9 | -6.55 | 2.50 |
| -30 | 194.6 | -48.2 | -5.88 | 2.70 |
| -25 | | -37.8 | refused as compressed | |

The slope falls towards 2 at the lowest levels, where a weakly nonlinear circuit would approach 3.

## One switch at DC

A one-device deck was run through `signoff sim` at tt_27_1v80 (kit model, no layout). The gate is at 1.8 V and the bulk at 0 V, as in the mixer load. The drain is at +x and the source at -x, so the current must be odd in vds = 2x. The odd part was fitted over shrinking ranges of vds, first as g v + a3 v^3 + a5 v^5, then as g v + k v|v| + a3 v^3.

| Range of vds (mV) | g (mS) | a3 without v\|v\| (A/V3) | k (A/V2) | a3 with v\|v\| (A/V3) |
|---|---|---|---|---|
| 400 | 12.70 | -0.0159 | -0.00484 | -0.0013 |
| 100 | 13.07 | -0.0696 | -0.00585 | 0.0017 |
| 20 | 13.17 | -0.358 | -0.005859 | 0.0018 |
| 4 | 13.18 | -1.78 | -0.005859 | 0.0018 |
| 1 | 13.19 | -7.17 | -0.005859 | 0.0018 |

Without the v|v| term the fitted cubic grows in proportion to one over the range, which no smooth function does. With it, k settles at -5.86 mA/V2 (k/g = -0.44 /V) and the cubic stays constant. Fitted on each side alone within 10 mV, the second derivative is +11.7 mA/V2 below zero and -11.7 mA/V2 above, where a symmetric device must give zero on both sides. With the IF side grounded instead, the sides give -19.4 and +4.1 mA/V2. Their mean is the smooth second-order term, and the jump between them is the same 23.4 mA/V2.

## Which part of the model

Copies of the card's bin, which reproduce the kit's current within 4e-19 A, were run in the same symmetric bias with one mechanism removed (hand-run with the header of the DC run).

| Card | g (mS) | k (mA/V2) | k/g (1/V) |
|---|---|---|---|
| kit | 13.19 | -5.86 | -0.444 |
| DIBL removed (eta0, etab and their size terms 0) | 13.19 | -5.86 | -0.444 |
| velocity saturation out of reach (vsat 1e12) | 13.39 | -0.77 | -0.058 |
| as above, and rdsw 0 | 14.67 | -0.93 | -0.063 |

Velocity saturation carries 87% of k. BSIM4 evaluates the current with vds of one sign after exchanging source and drain, and its velocity-saturation divisor grows linearly with that vds, so it is linear in |vds| at the origin. The remaining 13% was not traced.

## The mixer load alone

The tank (tank_ind, C2 and 2 kohm for M3's output) fed from two tone currents drives the mixer load through Cc, with no amplifier (schematic, tt_27_1v80, hand-run). The levels are set for the MIX swing of the table above.

| Mixer load | MIX 11 mV: IM3 (dBc), slope | MIX 36 mV | MIX 112 mV |
|---|---|---|---|
| kit switches, kit IF loads | -84.5, 2.04 | -73.0, 2.19 | -60.5, 2.34 |
| kit switches, ideal 2051 ohm and 0.2 pF IF loads | -85.3, 2.04 | -73.8, 2.18 | -61.2, 2.35 |
| 75.82 ohm resistors as switches, kit IF loads | at the record's floor | at the floor | at the floor |
| switches without velocity saturation, kit IF loads | at the floor | -85.2, 2.65 | -67.3, 2.86 |

The IF loads add nothing measurable, and the switches alone give -84.5 dBc at the swing where the whole chain gives -82.7 dBc.

## The whole chain with the switch replaced

The level sweep's own decks were hand-run with the two switches replaced (extracted lna_core, tt_27_1v80, code 30).

| Switches | -55 dBm: IIP3 (dBm), slope | -35 dBm: IIP3 (dBm), slope |
|---|---|---|
| kit | -13.65, 1.96 | -6.55, 2.50 |
| kit, 2.5 ps step | -13.80, 1.98 | |
| 75.82 ohm resistors | IM3 -100 to -102 dBc, near the floor | -3.19, 2.98 |
| without velocity saturation | IM3 at the floor at -61 dBm | -4.34, 2.92 |

With linear switches the amplifier is cubic at -35 dBm. At -55 dBm its IM3 lies 17 to 20 dB under the kit's, and at -61 dBm its two sides differ by 10 dB or more, so no slope is given there. Halving the time step leaves the kit's figure within 0.15 dB, so the kit's slope is not a step artifact. Note that reltol 1e-6 made the step control irregular and raised the record's residual about fifteenfold, so records must keep the bench's fixed 5 ps step.

## What it means for the datasheet

The two-tone figure at any level adds the amplifier's cubic IM3 to the switch term, whose share falls 1 dB per dB of level. Both stand-ins give a higher IIP3 than the kit at -35 dBm. A real switch is symmetric and smooth at Vds = 0 and has no such term, so the kit figure is expected to be pessimistic.

The IIP3 is stated at -35 dBm a tone, the level of the transistor row, as -6.55 dBm with an IM3 slope of 2.50 (extracted core, tt_27_1v80), and the datasheet says that the slope is below 3 because of the model's switch term. -30 dBm is the highest level that the measurement accepts (-5.88 dBm, slope 2.70). Below -45 dBm the slope is near 2 and the figure falls about 0.5 dB per dB, so it is not an intercept and is not quoted. By that rate it would reach -15 dBm near -58 dBm a tone (an extrapolation, not a run).

The real-number model is compared with the two-tone run at -35 dBm. A cubic model without the switch term should read up to 3.4 dB above the transistor run there, the gap between the kit and the linear switches.
