.subckt dac VDD VSS VBU VBUC B0 B1 B2 B3 B4 B5 B0N B1N B2N B3N B4N B5N HALF HALFN IDAC

* always-on units
XMA XA VBU VDD VDD sky130_fd_pr__pfet_01v8 W=33 L=1 nf=11 ad=5.22 as=5.22 pd=21.48 ps=21.48 $ 11 units of W 3 L 1, the floor of the range at code 0
XMAC YA VBUC XA VDD sky130_fd_pr__pfet_01v8 W=16.5 L=0.5 nf=11 ad=2.61 as=2.61 pd=12.48 ps=12.48 $ 11 cascode units
XMAS IDAC VSS YA VDD sky130_fd_pr__pfet_01v8 W=11 L=0.15 nf=11 ad=1.74 as=1.74 pd=9.48 ps=9.48 $ always-on switch, 1 um a unit as the switched bits

* bit 0: 1 unit
XM0S X0 VBU VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit: about 3.05 uA, long for matching
XM0C Y0 VBUC X0 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode, half the source's width at half its length
XM0T IDAC B0N Y0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on when B0 is high, 1 um a unit keeps the cascode drain low
XM0D VSS B0 Y0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump when B0 is low

* bit 1: 2 units
XM1S X1 VBU VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=1 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16 $ 2 x W 3 L 1
XM1C Y1 VBUC X1 VDD sky130_fd_pr__pfet_01v8 W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=2.08 ps=4.16 $ 2 x W 1.5 L 0.5
XM1T IDAC B1N Y1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on when B1 is high
XM1D VSS B1 Y1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump when B1 is low

* bit 2: 4 units
XM2S X2 VBU VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74 $ 4 x W 3 L 1
XM2C Y2 VBUC X2 VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 nf=4 ad=0.87 as=1.305 pd=4.16 ps=6.24 $ 4 x W 1.5 L 0.5
XM2T IDAC B2N Y2 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16 $ on when B2 is high
XM2D VSS B2 Y2 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16 $ dump when B2 is low

* bit 3: 8 units
XM3S X3 VBU VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=1 nf=8 ad=3.48 as=4.35 pd=14.32 ps=17.9 $ 8 x W 3 L 1
XM3C Y3 VBUC X3 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=8 ad=1.74 as=2.175 pd=8.32 ps=10.4 $ 8 x W 1.5 L 0.5
XM3T IDAC B3N Y3 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74 $ on when B3 is high
XM3D VSS B3 Y3 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74 $ dump when B3 is low

* bit 4: 16 units
XM4S X4 VBU VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=1 nf=16 ad=6.96 as=7.83 pd=28.64 ps=32.22 $ 16 x W 3 L 1
XM4C Y4 VBUC X4 VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=16 ad=3.48 as=3.915 pd=16.64 ps=18.72 $ 16 x W 1.5 L 0.5
XM4T IDAC B4N Y4 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=10.32 ps=12.9 $ on when B4 is high
XM4D VSS B4 Y4 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=10.32 ps=12.9 $ dump when B4 is low

* bit 5: 32 units
XM5S X5 VBU VDD VDD sky130_fd_pr__pfet_01v8 W=96 L=1 nf=32 ad=13.92 as=14.79 pd=57.28 ps=60.86 $ 32 x W 3 L 1
XM5C Y5 VBUC X5 VDD sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=32 ad=6.96 as=7.395 pd=33.28 ps=35.36 $ 32 x W 1.5 L 0.5
XM5T IDAC B5N Y5 VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=16 ad=4.64 as=5.22 pd=20.64 ps=23.22 $ on when B5 is high
XM5D VSS B5 Y5 VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=16 ad=4.64 as=5.22 pd=20.64 ps=23.22 $ dump when B5 is low

* half unit, switched on by HALF to centre the held code
XMHS XH VBU VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the unit's width
XMHC YH VBUC XH VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode at half current, since a 0.75 um device sits too far below the unit's source
XMHT IDAC HALFN YH VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ on when HALF is high
XMHD VSS HALF YH VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dump when HALF is low

cw_idac IDAC VSS 20f $ wire estimate, dac to bias
.ends dac
