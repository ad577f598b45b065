Made by `signoff run signoff/crossings.toml`, verdict OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| voltage gain, input pin to mixer node, 2.44 GHz, after calibration, at the crossings | at least 20 | 23.19 | dB | ff_125_1v62_high | 23.19 | 25.091 | met on the schematic |
| worst S11 over 2.40 to 2.48 GHz after calibration at the crossings; the first build missed it at ff_125_1v62 | at most -8 | -8.6324 | dB | ff_125_1v62_high | -10.513 | -8.6324 | met on the schematic |
| noise figure at 2.44 GHz from .noise, after calibration, at the crossings | at most 4.5 | 4.8374 | dB | ff_125_1v62_high | 4.3638 | 4.8374 | missed on the schematic |
| lowest voltage gain over 2.40 to 2.48 GHz after calibration at the crossings, where the tank's centre moves furthest | at least 20 | 22.651 | dB | ff_125_1v62_high | 22.651 | 24.441 | met on the schematic |
| replica gm times R against T0 after calibration at the crossings; the first build held code 0 at ff_m40_1v98 with high res | at least -6, at most 6 | 5.9454 | % | ss_125_1v62_low | -4.8328 | 5.9454 | met on the schematic |
| held code inside the DAC's range at the crossings; the first build ran out of codes at both passive crossings | at least 4, at most 59 | 57 |  | ss_125_1v62_low | 16 | 57 | met on the schematic |
