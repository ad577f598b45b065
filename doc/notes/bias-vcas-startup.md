# VCAS settled in 1.4 us after the supply ramp

After the VCAS leg of the bias block was cut from 40 uA to 10 uA (for the headroom of XMCP, see bias-headroom.md), the startup row missed at every corner in the first `signoff run signoff/bowcap.toml` on the extracted core: 1104 to 1646 ns against 1000 ns, with VCAS the last node to settle (1435 ns at ss_m40_1v62).

VCAS is M3's gate, bypassed to VSS in lna_core by xccas, then 4 pF. At 10 uA the leg needs about 600 ns to slew that capacitor to 1.48 V, and it then settles through the replica diode and its 40 kohm with a time constant near 180 ns.

xccas is now one 22.5 um unit, 1 pF. That is still about 65 ohm at 2.44 GHz against M3's gate capacitance of roughly 0.2 pF. `signoff sim signoff/bowcap.toml startup --corner ss_m40_1v62 --samples 0` then gave 548 ns, with VBPC the last node. Gain and stability with the smaller bypass are in the CI run's rows.
