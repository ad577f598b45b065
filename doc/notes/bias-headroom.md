# Bias headroom at the slow corners and the crossings

Every device that carries a set current must keep vds - vdsat of at least 50 mV at the held code and at 8 codes either side. The headroom bench prints that margin for the load, the gm_cal feeds, the DAC units and every bias leg, as the worst of the held state and both calibration steps, at the code that the static form of the comparison gives. `make review-headroom` runs it at ss_m40_1v62, ss_125_1v62 and the seven crossings. Every figure below comes from the schematic, in runs of the headroom bench.

## Failures of the first build and their fixes

| Device | Failure | Cause | Fix |
|---|---|---|---|
| XMPB, XMRC | VBUC at 0.05 V, XMRC -96 mV at ss_m40_1v62 | a W 1 L 2 diode cannot carry 10 uA with 1.62 V at -40 C | removed; the five-unit DAC diode carries a 14 kohm resistor (XRU) between its cascode drain (VBU) and VBUC, so the source units get about 0.21 V of VSD by construction |
| DAC cascodes | 11 to 25 mV at ss_m40_1v62 | the W 0.5 a unit switches need a source near 1.15 V to turn on, which left the cascode 0.19 V | switches at 1 um a unit, and VBUC set from the diode as above |
| XMQ | 2 mV at code 22, ss_m40_1v62 | VBPC must sit near 0.1 V there, below the vdsat of any nfet sink | no sink transistor: VBPC is 0.28 of the drop below a sixteenth load unit (XMQS), taken from a resistive divider |
| XMCP | -24 mV at ss_m40_1v62, -76 mV at ss_125_1v62 | W 16 at 40 uA with 0.14 to 0.2 V of VSD | W 64 at 10 uA (XMCD at M3's density, 40 kohm for the same S2) |
| feeds xca, xcr | 7 and -13 mV at code 33, ss_125_1v62 | D sits at VGS(2I) of Mr, about 0.1 V above D1, while the cascodes shared VBPC | feed cascodes three times wider, with their own divider in gm_cal at 0.58 of the drop, on only while CALEN is high |
| NMOS mirrors | XMRU drain near 0.13 V at ss_m40_1v62 | | XMR and its copies at W 24 L 2 a 10 uA, near weak inversion |

## Remaining misses

The load (xmp and xmpc in lna_core) has too little room at the hot corners for 50 mV on both devices over 16 codes of the new, coarser LSB. Its two margins together fall to about 100 mV at code +8 at ss_125_1v62, and to 73 mV at tt_125_1v62. One divider ratio cannot split that correctly at every corner, because VBPC must be near 0.1 V at ss_m40_1v62 and near 0.19 V at ff_125_1v62_high, while the drop below XMQS changes only by a factor of 1.5. The ratio favours the held code. XMCP keeps about 30 mV at ss_125_1v62, because VCAS is 1.48 V there. At ff_125_1v62_low and ss_125_1v62_low the load cannot carry the current that the calibration asks for, so those crossings are listed with their figures in the headroom record.
