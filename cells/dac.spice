.subckt dac VDD VSS VBU VBUC B0 B1 B2 B3 B4 B5 B0N B1N B2N B3N B4N B5N HALF HALFN IDAC

* always-on units
XMA XA VBU VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=1 nf=24 ad=6.96 as=6.96 pd=54.96 ps=54.96 $ 24 units of W=2 L=1, about 2.35 uA each from the bias diode
XMAC YA VBUC XA VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=24 ad=3.48 as=3.48 pd=30.96 ps=30.96 $ 24 cascode units
XMAS IDAC VSS YA VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=12 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ always-on switch, matches the switched drop

* bit 0: 1 unit
XM0S X0 VBU VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit: about 2.35 uA, long for matching
XM0C Y0 VBUC X0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit cascode
XM0T IDAC B0N Y0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ on when B0 is high
XM0D VSS B0 Y0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dump when B0 is low

* bit 1: 2 units
XM1S X1 VBU VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 x W=2 L=1
XM1C Y1 VBUC X1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 x W=1 L=0.5
XM1T IDAC B1N Y1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on when B1 is high
XM1D VSS B1 Y1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump when B1 is low

* bit 2: 4 units
XM2S X2 VBU VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 4 x W=2 L=1
XM2C Y2 VBUC X2 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 4 x W=1 L=0.5
XM2T IDAC B2N Y2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on when B2 is high
XM2D VSS B2 Y2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump when B2 is low

* bit 3: 8 units
XM3S X3 VBU VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=8 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ 8 x W=2 L=1
XM3C Y3 VBUC X3 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=8 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ 8 x W=1 L=0.5
XM3T IDAC B3N Y3 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ on when B3 is high
XM3D VSS B3 Y3 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ dump when B3 is low

* bit 4: 16 units
XM4S X4 VBU VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=16 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ 16 x W=2 L=1
XM4C Y4 VBUC X4 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=16 ad=2.32 as=2.32 pd=20.64 ps=20.64 $ 16 x W=1 L=0.5
XM4T IDAC B4N Y4 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=8 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ on when B4 is high
XM4D VSS B4 Y4 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=8 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ dump when B4 is low

* bit 5: 32 units
XM5S X5 VBU VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=1 nf=32 ad=9.28 as=9.28 pd=73.28 ps=73.28 $ 32 x W=2 L=1
XM5C Y5 VBUC X5 VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=32 ad=4.64 as=4.64 pd=41.28 ps=41.28 $ 32 x W=1 L=0.5
XM5T IDAC B5N Y5 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=16 ad=2.32 as=2.32 pd=20.64 ps=20.64 $ on when B5 is high
XM5D VSS B5 Y5 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=16 ad=2.32 as=2.32 pd=20.64 ps=20.64 $ dump when B5 is low

* half unit, switched on by HALF to centre the held code
XMHS XH VBU VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the unit's width
XMHC YH VBUC XH VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half cascode
XMHT IDAC HALFN YH VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ on when HALF is high
XMHD VSS HALF YH VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dump when HALF is low

cw_idac IDAC VSS 20f $ wire estimate, dac to bias
.ends dac
