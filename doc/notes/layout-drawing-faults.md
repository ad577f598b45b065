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

## Redraw as an RF layout

These came up while drawing the RF floorplan (doc/notes/layout-rf-floorplan.md), each checked with `signoff run signoff/lna_core.toml --only drc,lvs`, and were mended in the script.

| Fault | Cause | Fix |
|---|---|---|
| mcon spacing in every diffusion strip (ct.2, mcon.2) | the strips' mcons used the licons' pitch of 0.34 um | mcons at their own pitch of 0.36 um |
| vias not rectangular and too close (via.1a, via.2) | the gate bars' via arrays ran on into the joins at the row's ends, which have arrays of their own | the bars are drawn between the joins |
| wide met2 and met3 spacing under M1 (m2.3ab, m3.3cd) | the VSS strap stopped 40 nm short of the via stack on the tap ring's south side | the straps reach the tap, and their via2 stop short of the tap's own |
| li and met1 spacing at the ring's corners (li.3, m1.2) | the ring's sides ended 80 nm from its top and bottom strips | the sides overlap the strips, and the corners hold no cuts |
| via2 outside met3 and an n tap outside the n-well (m3.4, diff/tap.10) | a tap strip ran 10 um past the load rows, beyond the VDD sheet and the well | each tap ends with its sheet, and the sheet between rows 0 and 1 covers the feed |
| off-grid met2 and met3 (x.1b) | a 4.375 um finger put the middle of the row on 2.5 nm | the bands are split on the 5 nm grid |
| P-diff and N-diff too far from a tap (LU.3, LU.2) | the cascode row and M3 were more than 15 um from any tap | an n tap between the cascode and row 0, a p tap between M2 and M3 |
| via3 outside met3 | the S1 stripe landed where only the narrow S1 sheet of the cascode lay | a wide S1 sheet under the stripe above the cascode |
| via3 too close (via3.2) | the D1 arm's via3 ran on under Rb's upper head, whose own stack has via3 | the arm's via3 stop 0.3 um short of the head |
| via3 outside met4 (m4.3_a) | Cb2's top-plate tab was narrower than the VB2 column it lands on | the tab spans the column |
| G2 shorted to VB2 (LVS) | the met1 jumper from M2's far join to Rg2 crossed the diode's gate bars | Rg2 placed between M2's VSS column and the diode |
| VCAS shorted to S2 (LVS) | the S2 sheet between M2 and M3 covered M3's gate riser | the sheet keeps to the width common to M2 and M3 above M2's bars |
| a decap section's top plate open (LVS) | the ring's top VDD strap began at the legs' inner edge, short of the corner section | the top strap spans the width between the VSS legs |
| MIM too close to unrelated met3 (capm.11) | the bias bypasses' plates ran up under the ring's sections | their lips stop in the lower half of the VDD strap |
| met4 spacing (met4.5b) | the VCAS bypass's top-plate tab lay 0.2 um from the tank band | the bypass moved 1.5 um up |
| poly contact too close to p diffusion (licon.9 + psdm.5a) | a 0.15 um gap from the diffusion to the gate bars put the bar contacts 0.23 um from it | a 0.16 um gap |
| Cf's plate open and Cf too close to the D1 lip (LVS, capm.11) | with Cf at 1 um the D1 lip was drawn at Rb's head height, clear of Cf's plate | the lip spans from Cf's plate to the D1 arm |
| G2 shorted to S2 with M2 at half width (LVS) | the S2 sheet took M3's width, wider than M2, over M2's riser | the sheet keeps to the width common to both |
