# Drift of T0

T0 is gm(Mr) times Rgm at the crossing of I Rgm = VGS(2I) - VGS(I). The EKV estimate moves it only from 0.785 to 0.807 over the corners. The kit's nfet_01v8 at L 0.15 does not follow that estimate. T0 of the bare device, from operating points of two diode-connected copies of Mr at I and 2I, rises with current at every corner:

| Corner | T0 at 0.6 mA | T0 at 0.8 mA | T0 at 1.0 mA |
|---|---|---|---|
| tt_27_1v80 | 0.783 | 0.804 | 0.821 |
| ss_125_1v62 | 0.802 | 0.824 | 0.841 |
| ss_m40_1v62 | 0.807 | 0.829 | 0.847 |
| ff_m40_1v98 | 0.779 | 0.806 | 0.827 |

The crossing current moves with the corner (about 0.94 mA at tt and ss_125_1v62, 0.64 to 0.67 mA at both cold corners), so T0 at the crossing spans 0.788 to 0.833 against 0.8165 at tt. That is -3.5% to +2.1%, against the 1.4% allowed for drift. It is a property of the device and not of the sampling circuit, which agrees with the bare device within 0.3%.
