# Gate and source resistance of M1

The extraction of lna_core is capacitance only, so the noise of M1's gate and source resistance is missing from the extracted NF. It is held small by the finger plan and estimated here.

## Hand estimate

M1 is one row of 144 fingers, 3.5 um wide at L 0.15 um, each contacted on poly at both ends.

| Part | Estimate |
|---|---|
| one finger seen from both ends, 48.2 ohm/sq x 3.5 / 0.15 / 12 | 94 ohm |
| its two poly contacts in parallel, about 152 ohm each | 76 ohm |
| 144 fingers in parallel | 1.18 ohm |
| the two met1 gate bars (3 um wide, 64 um long, 0.125 ohm/sq), fed at both ends through the met3 strap | about 0.2 ohm |
| source: 73 met2 strips to a 4 um met2 bus doubled on met3, tied at both ends | about 0.1 ohm |

## Schematic run

The rf bench at ss_125_1v62 on the schematic with the estimates of the sizing run (1.18 ohm of gate resistance and 0.2 ohm of source resistance in series with M1) and with both set to 1 mohm:

| Schematic | Gain (dB) | S11 (dB) | NF (dB) |
|---|---|---|---|
| with 1.18 ohm and 0.2 ohm | 26.14 | -11.47 | 5.11 |
| without | 26.37 | -11.27 | 4.98 |

The resistances cost 0.13 dB of NF there, against the 0.1 dB that the plan allowed. The hand estimate of the drawn core (about 1.4 ohm of gate and 0.1 ohm of source) is close to the run's values, so the extracted NF is stated with 0.13 dB added. Both runs used `signoff sim ... rf --corner ss_125_1v62 --samples 0` on a copy of the schematic with the estimates, before they were taken out.
