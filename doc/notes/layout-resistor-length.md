# res_high_po bodies shorter than 0.51 um

Magic's full rules flagged every damping strip of the supply decap (w 5.73 l 0.5) with "xhrpoly resistor width < 0.35um (P+ poly.1a)", while the kit's KLayout deck passed them. Magic takes the contact regions of a precision resistor as the poly outside the body marker grown 0.08 um into the body, so the body that it checks is l - 0.16 long, and a body of 0.5 um leaves 0.34 um. Any res_high_po must therefore be at least 0.51 um long.

Two resistors of lna_core were shorter:

| Resistor | Was | Now | Resistance at tt (ngspice operating point) |
|---|---|---|---|
| Rb (xrb) | w 1.41 l 0.3 | w 2.85 l 1.8 | 347 ohm before, 348 ohm now |
| damping strips (xrd1a to xrd8b) | w 5.73 l 0.5 | w 5.73 l 0.52 | 4% more body, about 1% more in all because the contacts dominate |

Rb keeps its resistance, because at these lengths the model's contact term is most of it and a wider strip needs a longer body for the same total. The damping strips only set the Q of the package resonance, which the stability rows cover.
