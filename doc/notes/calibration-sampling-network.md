# Sampling network of gm_cal

The comparison I Rgm = VGS(2I) - VGS(I) is sampled with no switch in the signal path. Feed A always flows into Mr. Feed B is steered by its cascode gates, into Mr while STEP is high and into Rgm while STEP is low. Rgm returns to ground through a copy of Mr. The sampling node SP is joined by one unit capacitor to Mr's drain D and one to the top of Rgm (R), so SP moves by half of I Rgm - (VGS(2I) - VGS(I)) when STEP falls. SN carries two unit capacitors to ground, so both preamplifier inputs see the same capacitance.

## Switched input of Cs

The first version switched the input side of one Cs from D to the top of a series Rgm with transmission gates. Those nodes sit at 0.85 to 1.0 V. At 1.62 V the NMOS half has under 0.7 V of gate drive against a threshold raised by body effect, and the PMOS half has about 1 V of gate drive against a threshold near 1 V. At tt_27_1v80 the sampled node was still 4.7 mV short of D when AZ fell, and at ss_m40_1v62 the gate would not pass the signal at all. The capacitive sum above replaced the switches.

## Feed B into the top of Rgm

The next version put Rgm in series above Mr and joined feed B at its top. With 2I in Rgm the top sat at 1.18 V at ss_125_1v62, so both feeds left saturation, Mr carried 1.82 mA instead of 2.0 mA, and the crossing read T0 = 0.858 against 0.841 for the bare device at the same current. Returning Rgm to ground keeps every feed output at or below VGS(2I).

## Feed B drain voltage

With Rgm alone on the second side of the steering pair, feed B drove 0.09 V while STEP was low and 0.94 V while it was high. Its L 0.15 cascode let the current change by 1.9% between the two, and T0 read about 2% low at every corner. A copy of Mr above Rgm holds that drain at VGS(I) + I Rgm, which equals VGS(2I) at the crossing. T0 from the bench now agrees with the bare device at the same current within 0.3% at all four corners.
