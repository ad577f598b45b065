# Faults found while drawing lna_core

The layout script was checked with `signoff run` on a configuration of kind analog after each step, DRC first and LVS once the core was whole. These faults came up and were mended in the script.

| Fault | Cause | Fix |
|---|---|---|
| VDD shorted to VBP | the VBP bypass's top-plate contact (a met3 island under a met4 tab) sat at the height of the met3 bridge from the same capacitor's bottom plate to the VDD trunk | the contact moved to the top of the capacitor |
| S1 shorted to VCAS | the VCAS bypass's top-plate island overlapped the met3 S1 trunk beside the load | the capacitor moved 5 um right |
| VDD shorted to VBPC | as the first, on the VBPC bypass | the contact moved 6 um above the bridge |
| the stage-two coupling capacitor's top plate open | the met4 strap from M1's drain bus was sized from the gate feed resistor's coordinates and stopped short of the capacitor | the strap ends inside the capacitor's top plate; the same slip is kept as the planted layout fault (tests/faults/layout_d1_strap_short.patch) |
| MIM too close to via2 (capm.8) and via3 spacing | a met2-to-met4 stack for VBPC was placed over Cin | VBPC runs from its bypass beside Cin, not over it |
| met3 over 3 um too close to met3 (m3.3cd) | the gate strap on met3 ran 0.32 um from the source bus's met3 | 0.52 um apart |
| res_high_po shorter than Magic allows | see layout-resistor-length.md | bodies of at least 0.51 um |

DRC of both decks and LVS are clean on the final script, in the lna_core configuration of the CI run.
