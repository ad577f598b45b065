.subckt strongarm VDD VSS CLK INP INN OUT

* strobe inverter
xclkp CLKN CLK VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ drives the tail and four resets
xclkn CLKN CLK VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ half the pmos width for equal edges

* pmos input latch
xtail TAIL CLKN VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=6.96 as=6.96 pd=26.3 ps=26.3 $ wide, so the pair keeps its headroom at 1.62 v
xinp DP INP TAIL VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=9.28 as=9.28 pd=34.3 ps=34.3 $ 1.5 mv pair sigma, divided by the two preamp stages in gm_cal
xinn DN INN TAIL VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=9.28 as=9.28 pd=34.3 ps=34.3 $ as xinp
xcpp XP XN DP VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ minimum length for regeneration at ss_m40
xcpn XN XP DN VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ as xcpp
xcnp XP XN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ at l 0.3 it sat near threshold for 5 ns on 1 mv
xcnn XN XP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ as xcnp

* reset to ground while clk is low
xrdp DP CLKN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.08 ps=1.08 $ small reset switch, pulls the pair drains low between strobes
xrdn DN CLKN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.08 ps=1.08 $ as xrdp
xrxp XP CLKN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.08 ps=1.08 $ as xrdp
xrxn XN CLKN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.08 ps=1.08 $ as xrdp

* set and reset, active low
xsp SETN XN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ inverter, loads the latch node lightly
xsn SETN XN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.08 ps=1.08 $ as xsp
xrp RSTN XP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ as xsp
xrn RSTN XP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.08 ps=1.08 $ as xsp

* nand latch holds out between strobes
xq1p OUT SETN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ minimum nand, holds out between strobes
xq2p OUT OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ as xq1p
xq1n OUT SETN QS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ as xq1p
xq2n QS OUTN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ as xq1p
xb1p OUTN RSTN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ as xq1p
xb2p OUTN OUT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ as xq1p
xb1n OUTN RSTN QR VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ as xq1p
xb2n QR OUT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ as xq1p

.ends strongarm
