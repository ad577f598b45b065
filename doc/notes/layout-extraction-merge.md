# Simulating the extracted core

Magic extracts every transistor finger and every MIM unit of lna_core as an instance of its own, about 600 devices where the schematic has 45. The rf bench at ss_125_1v62 takes 1.0 minute of wall time on that netlist against 0.2 minutes on the merged one, and the cal row's 80 calibration transients cannot afford the difference within the CI time.

`make extract` therefore runs `signoff extract` and then layout/merge_fingers.py. Fingers that share every net, their model, their length and their width become one instance of one finger with the mean junction areas and perimeters, repeated by m, and mult carries the finger count so that the kit's mismatch is that of the whole device. A finger drawn with drain and source exchanged has its areas and perimeters exchanged before they are averaged. MIM units keep their total area and their total perimeter, so the kit's area and perimeter terms see the same sums. Wiring capacitances are left as Magic wrote them. signoff checks the merged netlist against the schematic and against Magic's capacitance before any bench uses it (the `extracted` key of lna_core in each configuration).

## Why not w and nf

The merge first wrote each device as the schematic does, with the total width and nf fingers. That form read NF 0.09 dB and S11 0.33 dB worse than Magic's own netlist at ss_125_1v62, because the kit's nfet_01v8 and pfet_01v8 do not treat one device of nf fingers as nf fingers in parallel:

- The body network (rbodymod 1) has fixed resistors of 50 ohm (rbpb, rbpd, rbps, rbdb, rbsb) for the whole instance, whatever nf is. M1's 144 fingers as one instance see one such network where the fingers see 144 in parallel, so the drain junctions of M1 and the load cascode lose more at 2.44 GHz and the body resistors' noise reaches the channel through gmb. With the body network switched off in a copy of the model, the two forms gave the same drain admittance at 2.44 GHz, and with it on they differed by 0.19 mS of conductance (one nfet of 144 fingers of 3.5 um at tt).
- The corner shift of the threshold is scaled by a factor of w (0.035 x 7 / w + 0.965 and 0.001 x 56 / (w l) + 0.999), which the model evaluates at the total width. At the ss corner a finger of 3.5 um at L 0.15 um shifts by 24.4 mV and the merged M1 by 20.5 mV, so at the same bias the merged device carried 5% more current. The tt corner has no shift.

Model binning is not a cause here: signoff runs ngspice with ngbehavior=hsa, under which a device is binned on its width per finger.

The rf bench (`signoff sim ... rf --samples 0` with lna_core from each netlist, layout/review_rc.toml with `-D core=FILE`):

| Netlist | Corner | Gain (dB) | S11 (dB) | NF (dB) | Wall time of the run (min) |
|---|---|---|---|---|---|
| Magic's, one device a finger | tt_27_1v80 | 26.463 | -10.660 | 3.979 | 0.8 |
| merged as w and nf | tt_27_1v80 | 26.350 | -10.303 | 4.074 | 0.3 |
| merged as one finger repeated by m | tt_27_1v80 | 26.463 | -10.660 | 3.979 | 0.3 |
| Magic's, one device a finger | ss_125_1v62 | 24.575 | -9.879 | 5.264 | 1.0 |
| merged as w and nf | ss_125_1v62 | 24.537 | -9.545 | 5.354 | 0.2 |
| merged as one finger repeated by m | ss_125_1v62 | 24.575 | -9.878 | 5.264 | 0.2 |

The rows merged as w and nf equal the CI run of commit 7c57a61. Merged as one finger repeated by m, the netlist reads within 0.001 dB of Magic's at both corners and keeps the merged netlist's speed; `signoff sim signoff/bowcap.toml rf` on it, through signoff's check of the merged netlist, gives the same figures. At these two corners the rf figures from before this change read NF 0.09 dB and S11 0.33 to 0.36 dB worse than the netlist now gives. The other corners, benches and records of doc/runs were not run again.

The schematic of lna_core and the schematic blocks (bias, DAC, gm_cal, comparator) still give their devices as w and nf, so the same two effects are in every schematic figure. The replica Mr in gm_cal (18 fingers of 3.5 um as w 63 and nf 18) sees a corner shift of 20.7 mV at ss_125_1v62 where M1's fingers now see 24.4 mV.
