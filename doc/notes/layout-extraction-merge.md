# Simulating the extracted core

Magic extracts every transistor finger and every MIM unit of lna_core as an instance of its own, about 500 devices where the schematic has 45. The rf bench at tt_27_1v80 took 6.6 CPU minutes on that netlist against 71 s on the schematic, which the cal row's 80 calibration transients cannot afford within the CI time.

`make extract` therefore runs `signoff extract` and then layout/merge_fingers.py, which merges devices that share every net, their model and their length. Transistor widths, junction areas and perimeters add up and nf counts the fingers, which is the form the schematic uses. MIM units keep their total area and their total perimeter, so the kit's area and width terms see the same sums. Wiring capacitances are left as Magic wrote them. signoff checks the merged netlist against the schematic and against Magic's capacitance before any bench uses it (the `extracted` key of lna_core in each configuration).

The merge is not exact. On the first drawn core (the first build's sizes), the rf bench at tt_27_1v80 gave:

| Netlist | Gain (dB) | S11 (dB) | NF (dB) | Time of the run |
|---|---|---|---|---|
| Magic's, one device a finger | 28.21 | -7.08 | 3.44 | 6.6 min |
| merged | 28.16 | -6.89 | 3.50 | 1.8 min, with signoff's check of the netlist |

The merged netlist reads 0.19 dB worse on S11 and 0.06 dB worse on NF. The difference comes from the transistors, since the MIM model is linear in area and width: the kit's model treats one device of nf fingers slightly differently from the same fingers as separate devices. The merged form is the pessimistic one here, and it is also how the schematic describes the devices.
