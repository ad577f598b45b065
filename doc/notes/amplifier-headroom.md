# Load headroom at the highest code

The load must stay in saturation at ss_m40_1v62 with the DAC at code 63, with VDD - V(D1) at least 0.1 V above the two saturation voltages of a load unit. The check is an operating point of the macro at code 63 with HALF on, the feeds off and RFIN on 50 ohm, reading vdsat from the kit's model.

| Code | I(M1) (mA) | VDD - V(D1) (V) | vdsat main | vdsat cascode | Margin (V) |
|---|---|---|---|---|---|
| 14 (calibrated) | 5.52 | 0.768 | 0.157 | 0.257 | 0.254 |
| 32 | 7.95 | 0.737 | 0.187 | 0.304 | 0.147 |
| 45 | 9.46 | 0.721 | 0.207 | 0.329 | 0.085 |
| 63 | 11.20 | 0.704 | 0.237 | 0.355 | 0.011 |

The DAC itself tracks the code to 63 (IDAC 91 uA at code 14 and 207 uA at code 63, the ratio of 38.5 to 87.5 units). The load carries 11.2 mA at code 63, about 10% under 64 times the bias diode's current, because its main devices are then out of saturation. VSD of the main device is 0.149 V against a vdsat of 0.237 V, while the cascode has 0.536 V against 0.355 V. With |VTH| of the pfet near 1.12 V for the main device and 0.97 V for the cascode at -40 C, the cascode gate would have to sit near 0 V to split the headroom evenly, and VBPC is already down at the drain of XMQ (0.05 V).

So the criterion on the sum of saturation voltages holds by 11 mV, but the split does not. Up to code 32 at ss_m40_1v62 both devices are in saturation (VSD 0.197 V against 0.187 V at code 32), and the calibration only tries codes 32, 16 and below there.

## What was traded for it

- The load unit went from W 32 to W 40 (main) and from W 4 to W 4.5 (cascode), which gave 0.046 V of margin at code 63. The wider main device left the noise unchanged, but the wider cascode passes more of the main device's noise (see amplifier-nf-attempt-cascode-width.md), so it was held at 4.5 um.
- M1 at L 0.15 needs less VGS than at L 0.18, which gives about 0.04 V.
- The DAC unit is 2.35 uA, so the typical code is 26 rather than 22. A unit of 2.55 uA put the typical code at 22, but code 63 then drew 11.95 mA and the margin was -0.024 V.
- XMI, XMP and XMQ are twice as wide as before, which lowers IDAC by about 60 mV and keeps the DAC cascodes saturated at ss_125_1v62 up to code 63. It costs 5 mV of margin here, because the load diode then follows the code further.
