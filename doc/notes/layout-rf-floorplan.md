# lna_core as an RF layout

lna_core is drawn so that the signal runs west to east along the bottom edge: RFIN and Cin, M1, D1 and Cc2, M2 and M3, then the tank and MIX. Each stage returns to a VSS pin of its own straight below it, the tank's capacitor has a VDD pin of its own beside TANK, and the supply decap sits in a ring on the west, top and east sides. The cell is 521.5 um by 225.1 um (117,590 um2 in the lna_core configuration's run, against 123,590 um2 for the drawing it replaces). doc/plots/layout.png shows it (`make layout-plot`).

Figures below come from commit 04121d0 unless a row says otherwise. "Before" is the drawing of commit 5498a68.

## Floorplan

| Place | Contents | Reason |
|---|---|---|
| bottom edge, west to east | ring VSS and VDD, RFIN, the RF ground pin (M1's strap), M1's VSS pin, M2's VSS pin, TANK, the tank's VDD, MIX, ring VDD and VSS | every signal pin and each stage's return on the edge nearest to it, RFIN with its ground beside it |
| west of M1 | Cin, 3 x 3 units of 30 um | its met3 bottom plate is G1 and runs on as one met3 sheet, 18 um long and 6.1 um tall, over M1's tap ring onto M1's gate riser |
| between Cin and M1 | Rb (lower head on the G1 sheet, upper head on a met4 arm of D1) and Cf (top plate down to the G1 sheet, bottom plate on the D1 arm) | both feedback elements sit between the two nodes they join |
| M1 | one row of 144 fingers of 3.5 um, poly dummies at both ends tied by li to a p tap ring around the device | |
| over M1 | the load's cascode row, then four rows of 16 load units, the stage-two feed unit right of the rows, the VBP and VBPC bypasses above them | D1 runs straight up on a 64 um met4 sheet to the cascode's drains |
| east of M1 | Cc2 (top plate on the D1 sheet), then M2 (32 fingers of 4.375 um, its source strips wide enough for two columns of contacts) and M3 (40 fingers of 3.5 um) stacked on a shared S2 sheet | G2 is Cc2's bottom plate carried on met3 onto M2's riser |
| east of M2 | a VSS column, Rg2, the bias diode (one finger of 4.375 um), Cb2, and Ccas above M3 on the column | stage two's whole return stays on its own strap |
| east edge of the core | C2 (2 x 2 units of 11.25 um) and Cc, their top plates on a 5 um met4 band from M3's drains | TANK runs straight down on met4 from the west half of C2's top plate, and C2's bottom plate goes down beside it to the tank's VDD pin as a met2 and met3 stack, so the inductor's loop current stays off the band |
| decap ring | a met3 VSS strap outside and a met4 VDD strap inside, each leg a supply piece of its own returning through the pins at its foot, the 3 undamped sections in the lowest slots of the legs and the west leg's upper slot, the 8 damped sections in the other slots along the east leg and the top | the undamped sections, which set the supply impedance at 2.44 GHz, sit next to the supply pins, the damped ones need no low resistance |

M1's gate bars are poly 0.67 um wide with two contacts at each end of every finger, li over them, and met1 and met2 1 um wide along them, joined at both ends of the row. Every diffusion strip goes up to met2 over the diffusion. Sources reach a met3 band over the lower half of the row, drains a met3 band over the upper half, so no met2 crosses a gate bar. The source band widens down over the lower bar and the ring into the VSS strap, and the drain band goes up through via3 to the D1 sheet, so the only straps over the bars are that met3 sheet and that met4 sheet. Every transistor of the core is drawn this way, except that only M1 has dummies and a ring.

Sizes are constants at the top of layout/lna_core.py and the floorplan follows them. The script was checked for DRC and LVS with Cf at 1 um and 2 um, Rb's l at 2.2 um and 3 um, C2 at 24 um and 28 um, and M2 at half its width (32 fingers, diode of one finger), each against a matching copy of the schematic. It stops when M2's finger count does not make the 1:32 diode.

## Supply pieces

The supply pins are drawn in pieces that meet only at the pins, so `joined = ["VSS", "VDD"]` is set for lna_core in signoff/lna_core.toml, layout/extract.toml and layout/extract_rc.toml. signoff/bowcap.toml and signoff/crossings.toml only simulate the merged extraction, whose check against the schematic passed in every bench run, so they are unchanged.

| Net | Piece | Pins | Carries |
|---|---|---|---|
| VSS | stage one | M1's pin, the RF ground pin | M1's sources, its tap ring and dummies, CL |
| VSS | stage two | M2's pin | M2's and the diode's sources, the tap between M2 and M3, Cb2, Ccas |
| VSS | decap ring | one at the foot of each leg | the decap sections |
| VDD | load and ring | one on the top edge over the load, one at the foot of each leg | the load and feed, the n taps, the bypasses of VBP and VBPC, the decap sections |
| VDD | tank | one beside TANK | C2's bottom plate |

The capacitance-only extraction names every device terminal on these pieces VSS or VDD, and LVS matches with the pieces joined. The stage-one and stage-two pieces both tap the substrate, so Magic treats them as one net and gives it a single port at the first VSS label drawn, which is M1's pin. In the resistance extraction the stage-two piece therefore reaches that port only through the substrate.

## Path resistances

From `make resistances` (Magic's resistance extraction and a sparse solve of each net, layout/path_resistance.py). A supply piece other than a net's port is reached by the nodes that Magic's node file places inside it. Rows marked "half" keep the selector of the earlier figures, which reaches only the fingers written drain first.

| Path | Before | Now | Aim |
|---|---|---|---|
| VSS pin to M1's sources (half) | 18.5 ohm | 0.42 ohm | 0.3 ohm |
| M1's strap to every M1 source | 18.5 ohm (from the pin) | 0.35 ohm | |
| M2's strap to every M2 source | 25.8 ohm (from the pin) | 1.08 ohm | |
| M2's strap to the diode's sources | | 21.6 ohm | about 32 times M2's |
| M1's strap to M2's strap | one bus | 1766 ohm, through the substrate only | no shared return |
| Cin's plate to M1's gates (half) | 19.6 ohm | 5.55 ohm | |
| Cin's plate to every M1 gate | 17.3 ohm | 3.38 ohm | 2 ohm |
| G1 sheet to every M1 gate | | 3.20 ohm | |
| Cc2's plate to M2's gates (half) | 66 ohm | 25.5 ohm | |
| Cc2's plate to every M2 gate | 42.8 ohm | 13.6 ohm | 5 ohm |
| C2's supply plate to VDD | 4.45 ohm | 0.001 ohm | 0.5 ohm |
| load's VDD pin to the load's sources | | 0.51 ohm | |
| load's VDD pin to the undamped decap plates | | 0.028 ohm | |
| ring VSS pin to the undamped decap plates | | 0.023 ohm | |

Most of what is left lies inside the devices, where Magic's lumped model sets it:

- Each diffusion contact is 185 ohm in Magic's rules, and M1's 73 source strips hold 10 contacts each, so 0.25 ohm of M1's source path is contacts that no wiring of this finger plan removes. The strap and the source sheet add 0.001 ohm.
- Magic places a finger's gate terminal at the middle of the channel and counts the poly from each end to it, which gives 281 ohm a finger of 3.5 um where the distributed value for a finger contacted at both ends is 94 ohm. That is 1.95 ohm of M1's 3.20 ohm (0.65 ohm distributed). M2's fingers of 4.375 um read 350 ohm each where the distributed value is 117 ohm, so about 11 of M2's 13.4 ohm comes from the 32 fingers (3.7 ohm distributed). Of the rest, M1's sheet and riser take 0.25 ohm, the bars 0.64 ohm and the contacts and poly stubs 0.36 ohm. With the distributed finger value, M1's gate path is about 1.9 ohm and M2's about 3.3 ohm.
- At its earlier width of 280 um, M2 drawn as 160 fingers of 1.75 um (diode of 5) read 2.27 ohm to every gate, but the rf bench at ss_125_1v62 gave 23.55 dB of gain against 24.77 dB with 64 fingers of 4.375 um, with NF 5.27 dB against 5.18 dB. The cause was not isolated. M2 is now 140 um in 32 fingers of 4.375 um, and its gate path misses the 5 ohm aim on Magic's figure.
- The figures through a MIM's bottom plate are overstated by Magic, which counts the met3 under a top plate as non-conducting. Cin's plate adds 0.22 ohm over the G1 sheet, and Cc2's plate 0.12 ohm over the G2 sheet.

## Capacitance on G1 and D1

From the capacitance-only extraction (build/extracted/lna_core.spice, `make extract`), wiring capacitance between nets.

| Figure | Before | Now |
|---|---|---|
| G1 to VSS | 245.8 fF | 200.6 fF |
| G1 to D1 | 51.0 fF | 24.0 fF |

Cin's met3 bottom plate is 123 to 144 fF of G1 to VSS, since Cin's first terminal, its top plate, is RFIN. Of D1's wiring, 318 fF lies between Cc2's plates outside the capacitor's own area and couples D1 to G2.

## Current density

At the fast corner and high codes M1 carries up to about 11 mA and stage two up to about 4.5 mA. Each strap below stays under 1 mA per um of met1 or met2 width at those currents.

| Strap | Width | Current | Density |
|---|---|---|---|
| M1's source and drain strips | met1 0.26 um, met2 0.28 um | 0.15 mA a strip, met1 carries at most the far half's share | met1 0.29, met2 at most 0.54 mA/um |
| M1's source sheet and VSS strap | met3 64 um, met2 and met3 70 um under M1 | 11 mA | 0.17 mA/um |
| D1 sheet | met4 64 um | 11 mA | 0.17 mA/um |
| cascode drain strips | met1 0.26 um | 0.34 mA a strip, half of it at most in met1 | 0.65 mA/um |
| load rows' strips | met1 0.26 um | 0.09 mA a strip | 0.17 mA/um |
| S1 stripe joining the S1 sheets | met4 10 um | three quarters of 11 mA | 0.83 mA/um |
| load VDD stripes from the top pin | met4 2 x 8 um | 11 mA | 0.69 mA/um |
| TANK pin strip and tank band | met4 5 um | 4.5 mA | 0.9 mA/um |
| M3's strips | met1 0.26 um | 0.23 mA a strip, half of it at most in met1 | 0.43 mA/um |
| M2's strips | met1 0.26 um on the drains, 0.6 um on the sources | 0.28 mA a strip, half of it at most in met1 | 0.54 mA/um on the drains, 0.23 mA/um on the sources |
| M2's source sheet and VSS strap | met3 28.5 um, met2 and met3 68 um | 4.5 mA | 0.16 mA/um |

Every other supply strap carries only AC current or the feed's 0.1 mA.

## Benches on the extraction

The rf bench on the merged capacitance-only extraction, CI of commit 9fae738, after the match was re-tuned (doc/notes/amplifier-noise-budget.md):

| Corner | Drawing | Gain (dB) | S11 (dB) | NF (dB) | K | \|delta\| |
|---|---|---|---|---|---|---|
| ss_125_1v62 | before | 24.54 | -9.55 | 5.35 | 11.35 | 0.931 |
| ss_125_1v62 | now | 26.02 | -10.54 | 4.62 | 11.52 | 0.938 |
| tt_27_1v80 | before | 26.35 | -10.30 | 4.07 | 16.4 | 0.914 |
| tt_27_1v80 | now | 29.40 | -12.40 | 3.50 | 16.06 | 0.916 |

The core bench of signoff/lna_core.toml reads 26.05 dB at ss_125_1v62. The whole CI run took 45 CPU minutes, so the new drawing costs no measurable simulation time.

## Known limits

- The resistance extraction reaches stage two's VSS piece only through the substrate, as above, so `make review-rc` ties the nodes of each supply piece nearest its pin to the port (layout/review_rc.py) before it simulates that netlist.
- The aims of 0.3 ohm under M1's sources and 2 ohm and 5 ohm on the gate paths are missed on Magic's figures, for the reasons above.
- One slot of the decap ring's top row is empty.
