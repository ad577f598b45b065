# Real-number model

model/bowcap_model.sv gives the voltage gain from RFIN to MIX, the NF and the IIP3 at 2.44 GHz for a DAC code and HALF, and gm(Mr) Rgm over T0 for the logic bench. It builds the nodal admittance matrix of the small-signal circuit from named elements, solves it by Gaussian elimination, and reads every value from a parameter file given by `+params=FILE`. It runs in Icarus (`iverilog -g2012`) and lints in Verilator.

## Circuit

| Node | Elements |
|---|---|
| RFIN | source (ideal for the gain, 50 ohm for NF and IIP3), Cin to G1 |
| G1 | Cgs1, Cf and Cgd1 to D1, Rb to D1 |
| D1 | gm1 v(G1), gds1, CL, Cdb1, the PMOS load and its cascode to VDD, Cc2 to G2 |
| G2 | Rg2, Cgs2, Cgd2 to S2 |
| S2 | gm2 v(G2), gds2, Cdb2, M3's source |
| VCAS | Ccas, M3's gate capacitances |
| TANK | M3 (gm3, gmb3 and gds3 with S2, Cgd3 to VCAS, Cd3), the tank inductor and C2 to VDD, Cc to MIX |
| VDD | package and decoupling |
| MIX | the I and Q switches as one of twice the width, into one IF load of twice the size |

Every node also carries the extracted wiring capacitance to ground and to every other node of the table. A net outside the table (S1, VB2, the decoupling sections' inner nets) is taken as ground at 2.44 GHz.

NF sums at MIX the noise of the source at 290 K, M1's and M2's drain noise (gamma gm), the load's noise conductance, Rb, Rg2, the tank's loss, the switches and the IF loads, each through its transimpedance to MIX from one adjoint solve. IIP3 adds, as phasors at MIX, the third-order currents (3/4) a3 |v|^2 v of M1 and M2 on their gates, M2 and M3 on their drains and the switches across themselves, with v the fundamental of the controlling voltage per volt of source, and refers the sum to available power from 50 ohm.

## Parameters

benches/model.py finds the devices and passives in the netlist that signoff passes ($SIGNOFF_NETLIST) by their connections, so it reads the extracted core as well as the schematic. At each of the codes 0, 16, 32, 48 and 63 with HALF low it runs:

- an operating point of the whole macro, which gives every terminal voltage, the transistor gain at 2.44 GHz from an AC run, and gm(Mr) Rgm with CALEN high;
- a copy of each device alone with its terminals held at those voltages, driven at 2.44 GHz one port at a time, which gives its admittance matrix, then gm, gds and the capacitances;
- a noise run of M1, M2 and the load stack into a 0 V source, which gives gamma and the load's noise conductance;
- DC sweeps about the operating point, fitted by a fifth-order polynomial: 121 points over ±30 mV on the gates of M1 and M2, ±100 mV on the drains of M2 and M3, and ±50 mV across a switch about Vds = 0.

The held-on switch has its gate and bulk on the rails and no DC current, so its two-port and sweep are taken once, at the operating point of code 32. The passives, the tank and the supply network (the package of the benches and the core's decoupling) are each driven alone. The model interpolates each table linearly in code + HALF/2 and extends the last segment to 63.5.

The bench writes model.params in its run folder, then runs the model at the five codes against the transistor gain and once at the code that a calibration with the real logic holds. It prints gain_error_db (the signed worst of model less transistor), iip3_dbm, gain_db and nf_db at the held code, and the gains at each code. `make model-params` runs it at the four corners, copies the files into model/params for the logic bench and the figures into doc/runs/model.txt.

## Results

From `make model-params` (`signoff sim signoff/bowcap.toml model --corner CORNER`, extracted core), about 47 CPU seconds a corner:

| Figure | tt_27_1v80 | ss_125_1v62 | ss_m40_1v62 | ff_m40_1v98 | Limit |
|---|---|---|---|---|---|
| model less transistor gain, worst code (dB) | -0.25 | -0.26 | -0.25 | -0.18 | within 1 |
| held code | 30 | 31 | 23 | 31 | |
| model gain at the held code (dB) | 26.13 | 24.33 | 24.93 | 26.61 | |
| model NF at the held code (dB) | 4.08 | 5.36 | 3.56 | 3.10 | |
| model IIP3 at the held code (dBm) | -2.59 | -10.30 | -7.67 | -9.03 | at least -15 |

The model's NF is within 0.03 dB of the transistor .noise figure of the rf bench at each corner (datasheet, after calibration).

The first build took VDD and M3's gate as AC grounds and read 0.55 to 0.98 dB above the transistors over the codes at ff_m40_1v98 (0.44 to 0.54 dB at tt_27_1v80). An AC run of the macro at ff_m40_1v98, code 63, shows why: VDD moves by 1.8 V a volt of RFIN, through the package's 1 nH and the decoupling, against 41 V at TANK, and VCAS moves by 2.0 V through the 1 pF of Ccas. With VCAS as a node the error at ff_m40_1v98 fell to 0.41 to 0.71 dB, and with VDD as a node, carrying the tank, C2 and the load, to -0.19 to +0.05 dB.

## IIP3 against the two-tone run

At tt_27_1v80 the model gives -2.59 dBm at code 30, and the transistor two-tone run at -35 dBm a tone gives -6.55 dBm with an IM3 slope of 2.50, so the model reads 4.0 dB higher. The switch's third-order term is fitted over ±50 mV, about the peak voltage across a switch at that tone level. The kit's nfet_01v8 has a term in vds |vds| at Vds = 0 (doc/notes/mixer-switch-im3.md), which a cubic cannot hold, so the fitted a3 of the switch grows as the span shrinks and the model's switch term is only right near that level. With linear switches the two-tone run gives -3.19 dBm, 0.6 dB from the model.

The model leaves out the second-order products that mix back to the IM3 frequencies through the difference and sum tones, the vgs-vds cross terms of M2 near triode, and the nonlinearity of the load and the IF loads.
