# Source resistor temperature in .noise

The noise figure is taken with the source resistor at 290 K and the rest of the circuit at the corner temperature. In ngspice 45 on this machine, the instance parameter `temp=16.85` on a plain resistor does not give 290 K. A 50 ohm resistor driving a 50 ohm load, with the thermal share of each read from the noise1 plot (`onoise_rs`), gave these noise temperatures:

| Instance parameter | Circuit temperature | Noise temperature of the resistor |
|---|---|---|
| temp=16.85 | 27, 125 and -40 C | 43.85 C |
| temp=100 | 125 C | 127.0 C |
| temp=-50 | 125 C | -23.0 C |
| temp=0 | 27 C | 27.0 C |
| dtemp=-10 | 27, 125 and -40 C | 17, 115 and -50 C |
| dtemp=-108.15 | 125 C | 16.85 C |

An instance temp is offset by 27 C in the noise calculation, and dtemp is exact. With `temp=16.85` the source noise is 9% high (317 K), so every NF would read low, by 0.2 dB for a 50 ohm divider at 125 C.

The source resistor must therefore carry `dtemp={16.85 - T}`, with T the corner temperature in Celsius. tests/cases/make_cases.py does so, and test_noise_figure_of_divider_from_ngspice checks the source share against 4kTR at 290 K and the NF against 10 log10(1 + 398.15/290).

The per-device shares appear in the noise1 plot only when the noise analysis is given a points-per-summary count (`noise v(out) vsource lin 1 2.44e9 2.44e9 1`), and `set sqrnoise` gives them in V^2/Hz.
