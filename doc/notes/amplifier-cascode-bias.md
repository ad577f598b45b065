# Cascode gate level of the second stage

## Failure

With the bias block's VCAS of 0.84 V at tt, the source of M3 (node S2) sits at 0.07 V. M2 is then in triode (VDS 0.07 V against a VDSAT of 0.14 V) and carries 2.7 mA instead of about 4 mA. The rf bench gave a gain of 16.5 dB at tt against the 20 dB limit, while the same core with VCAS at 1.35 V gives 27.7 dB.

An earlier stand-in at VCAS 1.1 V showed the same effect more mildly. S2 was at 0.29 V and M2 carried 2.8 mA rather than the 4.4 mA its width ratio to M1 gives.

## Fix

VCAS must put S2 near 0.45 to 0.5 V, so that M2's VDS is close to M1's (V(D1), about 0.85 V) and the mirror from M1 holds. That is about 1.35 V at 1.80 V on tt, and M3's VGS is about 0.85 V. M3 keeps more than 1 V of VDS with TANK at VDD. The level is generated in the bias block, so the fix is a change there.
