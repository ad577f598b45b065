Made by `signoff run signoff/bowcap.toml`, verdict OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| voltage gain, input pin to mixer node, 2.44 GHz, after calibration | at least 20 | 26.016 | dB | ss_125_1v62 | 26.016 | 29.403 | met on the schematic |
| worst S11 over 2.40 to 2.48 GHz, after calibration | at most -8 | -10.542 | dB | ss_125_1v62 | -12.401 | -10.542 | met on the schematic |
| noise figure at 2.44 GHz from .noise, after calibration | at most 4.5 | 4.6216 | dB | ss_125_1v62 | 2.6895 | 4.6216 | missed on the schematic |
| stretch: worst S11 over 2.40 to 2.48 GHz | at most -12 | -10.542 | dB | ss_125_1v62 | -12.401 | -10.542 | missed on the schematic (stretch) |
| stretch: noise figure at 2.44 GHz | at most 3.5 | 4.6216 | dB | ss_125_1v62 | 2.6895 | 4.6216 | missed on the schematic (stretch) |
| Rollett K > 1 from 10 MHz to 20 GHz at codes 0 and 63 | at least 1.0001 | 11.517 |  | ss_125_1v62 | 11.517 | 19.137 | met on the schematic |
| \|delta\| < 1 from 10 MHz to 20 GHz at codes 0 and 63 | at most 0.9999 | 0.93804 |  | ss_125_1v62 | 0.90105 | 0.93804 | met on the schematic |
| calibration done after enable, 16 MHz clock cycles | at most 80 | 44 | cycles | tt_27_1v80 sample 1 | 44 | 44 | met on the schematic |
| replica gm times R against its target, after calibration | at least -6, at most 6 | 2.3466 | % | ss_125_1v62 sample 4 | -2.2517 | 2.3466 | met on the schematic |
| supply power after calibration, RF off | at most 22 | 21.155 | mW | tt_27_1v80 | 21.155 | 21.155 | met on the schematic |
| IIP3 at 2.44 GHz, tones 20 MHz apart, from the model at the calibrated code | at least -15 | -13.515 | dBm | ss_125_1v62 | -13.515 | -6.836 | met on the schematic |
| IIP3 at 2.44 GHz, tones 20 MHz apart, transistor two-tone run | at least -15 | -12.213 | dBm | tt_27_1v80 | -12.213 | -12.213 | met on the schematic |
| model gain less transistor gain, worst DAC code | at least -1, at most 1 | -0.2515 | dB | ss_125_1v62 | -0.2515 | 0.1623 | met on the schematic |
| whole macro: calibrates with RF off, then amplifies a 2.44 GHz tone for 20 ns | at least 20 | 29.377 | dB | tt_27_1v80 | 29.377 | 29.377 | met on the schematic |
| whole macro: calibrates with RF off, then amplifies a 2.44 GHz tone for 20 ns | at least 20 | 25.882 | dB | ss_125_1v62 | 25.882 | 29.495 | met on the schematic |
| bias and first stage within 1% of their final values after the supply ramp | at most 1000 | 675.99 | ns | ss_125_1v62 | 304.85 | 675.99 | met on the schematic |
| self-checking bench of the calibration logic around the model | at most 0 | 0 |  | tt_27_1v80 | 0 | 0 | met |
| outputs still unknown after reset | at most 0 | 0 |  | tt_27_1v80 | 0 | 0 | met |
| routing and DRC violations of the calibration logic | at most 0 | 0 |  | tt_27_1v80 | 0 | 0 | met |
| worst slack of the calibration logic at the slow corner, 5% derate | at least 0 | 0.13799 | ns | tt_27_1v80 | 0.13799 | 0.13799 | met |
| worst slack of the calibration logic at the fast corner, 5% derate | at least 0 | 0.29551 | ns | tt_27_1v80 | 0.29551 | 0.29551 | met |
| whole macro after a 10 us supply ramp: calibrates with RF off, then amplifies a 2.44 GHz tone | at least 20 | 29.376 | dB | tt_27_1v80 ramp=10u | 29.376 | 29.376 | met on the schematic |
| replica gm times R against T0 at the code that the whole macro holds after a 1 us supply ramp | at least -6, at most 6 | 1.9828 | % | ss_125_1v62 | -1.0193 | 1.9828 | met on the schematic |
| lowest voltage gain over 2.40 to 2.48 GHz, input pin to mixer node, after calibration; the tank's centre moves with the MIM corner | at least 22 | 25.403 | dB | ss_125_1v62 | 25.403 | 29.136 | met on the schematic |
| voltage gain, input pin to mixer node, 2.44 GHz, after calibration, 5 mismatch samples | at least 20 | 25.73 | dB | ss_125_1v62 sample 4 | 25.73 | 30.172 | met on the schematic |
| worst S11 over 2.40 to 2.48 GHz, after calibration, 5 mismatch samples | at most -8 | -10.436 | dB | ss_125_1v62 sample 1 | -11.793 | -10.436 | met on the schematic |
| noise figure at 2.44 GHz from .noise, after calibration, 5 mismatch samples | at most 4.5 | 4.653 | dB | ss_125_1v62 sample 2 | 2.6618 | 4.653 | missed on the schematic |
| T0 in the cal bench against the typical crossing that the t0 bench measures, times the corner midpoint's ratio to it | at least -0.5, at most 0.5 | 0.0010559 | % | tt_27_1v80 | 0.0010559 | 0.0010559 | met on the schematic |
