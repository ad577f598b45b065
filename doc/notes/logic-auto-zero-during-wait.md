# First decision after a supply ramp

## Failure

The macro bench ramps the supply and EN together. At tt_27_1v80 it held code 32, while the calibration with the supply already up held 26 to 27. The first decision (B5 at midscale) saw INP - INN = -1.9 mV and kept the bit, and every later trial read "too high" (+52.7 mV at code 48 down to +14.5 mV at code 33), so the search ended at 100000.

The sample nodes of gm_cal have no DC path outside auto-zero. After the ramp SP sat at 0.50 V, SN at 0.05 V, INP at 1.27 V and INN at 0.10 V. The first AZ closed onto VAZ, which is 10 uA into 20 kohm with 0.8 pF of bypass, and pulled it from 0.219 V to 0.334 V within the 62.5 ns phase. The preamplifier's operating point at the first sample therefore differed from the later ones, and the stored offset did not cancel it. The disturbance of VAZ fell bit by bit (0.325, 0.269, 0.243, 0.231, 0.226 V at the end of each AZ).

## Fix

bowcap_cal raises az together with cal_en at the first edge with EN and holds it through the 20-cycle wait, so every sample node has reached VAZ before B5 is sampled. The same macro run then held code 26, with decision inputs of +12.3, -20.6, -5.0, +3.1, -1.3 and +0.9 mV and VAZ at 0.219 V at every strobe. The run was `signoff sim` of a copy of the macro deck that also saves the comparator inputs, at tt_27_1v80.
