Made by `signoff run signoff/crossings.toml`, verdict OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| voltage gain, input pin to mixer node, 2.44 GHz, after calibration, at the crossings | at least 20 | 21.56 | dB | ff_125_1v62_high | 21.56 | 22.334 | met on the schematic |
| worst S11 over 2.40 to 2.48 GHz after calibration at the crossings; the first build missed it at ff_125_1v62 | at most -8 | -8.1949 | dB | ff_125_1v62_high | -9.2852 | -8.1949 | met on the schematic |
| noise figure at 2.44 GHz from .noise, after calibration, at the crossings | at most 4.5 | 5.5691 | dB | ff_125_1v62_high | 4.9697 | 5.5691 | missed on the schematic |
| replica gm times R against T0 after calibration at the crossings; the first build held code 0 at ff_m40_1v98 with high res | at least -6, at most 6 | 5.9476 | % | ss_125_1v62_low | -4.8341 | 5.9476 | met on the schematic |
| held code inside the DAC's range at the crossings; the first build ran out of codes at both passive crossings | at least 4, at most 59 | 57 |  | ss_125_1v62_low | 16 | 57 | met on the schematic |
