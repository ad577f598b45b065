# en waveform in the cosimulation smoke test

The first run of tests/test_cosim.py failed both pattern cases with "done never rose". The PWL that drops en after the calibration listed its points as (time, time, value, value) instead of (time, value, time, value), so ngspice read a time of 1.8 s and en never reached a clean high level. The points are now written in pairs, and all four cases pass.
