# Gate and source resistance of M1

The extraction of lna_core is capacitance only, so the noise of M1's gate and source resistance is missing from the extracted NF. It is held small by the finger plan and estimated here.

## Hand estimate

M1 is one row of 144 fingers, 3.5 um wide at L 0.15 um, each contacted on poly at both ends. The figures below are for the RF drawing (doc/notes/layout-rf-floorplan.md), beside what Magic's resistance extraction reads (`make resistances`).

| Part | Estimate | Magic |
|---|---|---|
| one finger seen from both ends, 48.2 ohm/sq x 3.5 / 0.15 / 12 | 94 ohm | 281 ohm, from both ends to the middle of the channel |
| its four poly contacts, two at each end, about 152 ohm each | 38 ohm | |
| its two poly stubs of 0.16 um | 26 ohm | |
| 144 fingers in parallel | 1.10 ohm | 2.31 ohm |
| the two gate bars (met1 and met2, 1 um wide, 64 um long), fed from the riser end | about 0.65 ohm | 0.64 ohm |
| G1 sheet and riser | | 0.25 ohm |
| source: 73 strips of 10 diffusion contacts each, met3 sheet to the strap | about 0.3 ohm | 0.35 ohm, 0.25 ohm of it the contacts |

The gate comes to about 2.0 ohm by hand and 3.20 ohm in Magic's extraction. The earlier drawing had met1 bars 3 um wide fed at both ends through a met3 strap, about 1.4 ohm of gate and 0.1 ohm of source by the same hand estimate.

## Schematic run

The rf bench at ss_125_1v62 on the schematic with the estimates of the sizing run (1.18 ohm of gate resistance and 0.2 ohm of source resistance in series with M1) and with both set to 1 mohm:

| Schematic | Gain (dB) | S11 (dB) | NF (dB) |
|---|---|---|---|
| with 1.18 ohm and 0.2 ohm | 26.14 | -11.47 | 5.11 |
| without | 26.37 | -11.27 | 4.98 |

The resistances cost 0.13 dB of NF there, against the 0.1 dB that the plan allowed. The hand estimate of the earlier drawing (about 1.4 ohm of gate and 0.1 ohm of source) is close to the run's values, so the extracted NF was stated with 0.13 dB added. The RF drawing's estimate (about 2.0 ohm and 0.3 ohm) is above them, so 0.13 dB is low for it, and it has not been simulated. Both runs used `signoff sim ... rf --corner ss_125_1v62 --samples 0` on a copy of the schematic with the estimates, before they were taken out.
