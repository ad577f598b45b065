# Stop times written at six digits

The macro bench failed at ff_m40_1v98 with "window 3.97335e-06 to 3.98318e-06 s is outside the record's 0 to 3.98318e-06 s". The bench computes the tone's stop time from the ramp and the supply (3.9831818 us there) but wrote it into the deck with %g, six significant digits, so ngspice stopped 1.8 ps early. The tone fit refuses a window that the record does not cover, which is right. At the other corners the stop time happened to need fewer digits.

The deck now writes the stop time, the tone's start and the code's sampling time at twelve digits, and sets numdgt to 12 so that wrdata keeps as many (its default is fewer). The twotone bench sets numdgt as well. The fit's tolerance was left as it was.
