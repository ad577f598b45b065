# wrs2p writes no file after .sp

In ngspice 45, `wrs2p FILE` straight after an `sp` analysis prints `Error: No Rbase vector given` and writes nothing. The command takes the reference resistance for the option line (`# Hz S RI R 50`) from a vector named Rbase, and the .sp analysis does not create one.

Define it before the write:

```
sp lin 9 2.36e9 2.52e9
let Rbase = 50
wrs2p rc.s2p
```

Rbase must equal the z0 of both ports, because the file gives one reference for all of them. The benches keep every port at 50 ohm. tests/cases/make_cases.py writes its two-port cases this way.
