# Calibration transients stop once HALF is high

The calibration deck used to run to the end of the 80-cycle allowance (5.275 us), although the logic raises HALF and done 44 cycles after enable. On the extracted core one calibration took about 65 CPU seconds, and the cal row alone runs 80 of them, which put a whole CI run at 135 CPU minutes against 120.

The deck now halts with ngspice's `stop when` once HALF is above 95% of VDD, and reads the code and HALF at the point before the halt. ngspice reports the halt as "doAnalyses: Too many iterations without convergence" right after "condition met: stop"; the bench accepts that line only there, so any other convergence failure still stops it. If the search overruns, HALF never rises, the run goes on to the allowance and the bench fails as before. The power bench keeps the whole record, because it averages the supply current after done.

At tt_27_1v80 the cal bench gave the same code (30) and error (-0.59%) in 46 CPU seconds, against 69 without the halt.
