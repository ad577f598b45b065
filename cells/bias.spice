.subckt bias VDD VSS IREF IDAC VBU VBUC VBP VBPC VCAS VAZ

* reference: 10 uA from IREF
XMR IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 nf=4 ad=3.48 as=5.22 pd=13.16 ps=19.74 $ long for matching, wide so that every copy is near weak inversion, with a vdsat near 60 mV

* dac unit gates: five dac units with the cascode gate taken below a resistor in the diode
XMRU VBUC IREF VSS VSS sky130_fd_pr__nfet_01v8 W=36.6 L=2 nf=6 ad=5.307 as=7.076 pd=20.04 ps=26.72 $ 15.25 uA, five units of 3.05 uA; its drain sits near 0.2 V at ss_m40_1v62
XMPU XU VBU VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=1 nf=5 ad=2.61 as=2.61 pd=10.74 ps=10.74 $ five dac source units
XMPUC VBU VBUC XU VDD sky130_fd_pr__pfet_01v8 W=7.5 L=0.5 nf=5 ad=1.305 as=1.305 pd=6.24 ps=6.24 $ five dac cascode units
XRU VBU VBUC VSS sky130_fd_pr__res_high_po w=0.35 l=15 $ about 14 kohm, 0.21 V across it becomes the source units' vsd

* dac current sink
XMI IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=48 L=1 nf=8 ad=6.96 as=8.7 pd=26.32 ps=32.9 $ wide, so IDAC stays near 0.7 V

* load unit diode: one unit of the first-stage load
XMP VBP IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=48 L=1 nf=8 ad=6.96 as=8.7 pd=26.32 ps=32.9 $ 1:1 with XMI
XMPS XP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=21.16 ps=31.74 $ one load unit
XMPC VBP VBPC XP VDD sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ one load cascode unit

* load cascode gate: a fixed fraction of the drop below a sixteenth load unit
* the divider has no sink transistor, because VBPC must sit near 0.15 V at ss_m40_1v62 where no nfet keeps its vdsat.
XMQS VQ VQ VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a sixteenth of a load unit, so VQ follows VBP
XRQA VQ VBPC VSS sky130_fd_pr__res_high_po w=0.35 l=50.4 $ about 47 kohm
XRQB VBPC VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.6 $ about 18 kohm, VBPC near 0.28 of VQ

* stage-two cascode gate: a 1:330 replica of M3 on 40 kohm puts S2 near 0.5 V
XMCR NCG NCG VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=1 nf=16 ad=9.28 as=10.44 pd=36.64 ps=41.22 $ 10 uA pmos mirror diode, wide for low vdsat in XMCP
XMCN NCG IREF VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 nf=4 ad=3.48 as=5.22 pd=13.16 ps=19.74 $ 1:1 with XMR
XMCP VCAS NCG VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=1 nf=16 ad=9.28 as=10.44 pd=36.64 ps=41.22 $ 10 uA in weak inversion, because its vsd is only 0.14 V at ss_125_1v62
XMCD VCAS VCAS NR3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ M3 density at 10 uA
XRCAS NR3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ about 40 kohm, sets S2 and so the vds of M2

* comparator reference: 10 uA into 20 kohm
XMAZ VAZ NCG VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=1 nf=16 ad=9.28 as=10.44 pd=36.64 ps=41.22 $ 10 uA from the pmos mirror
XRAZ VAZ VSS VSS sky130_fd_pr__res_high_po w=0.35 l=21 $ about 20 kohm, vaz near 0.2 V

* bypass
XCBU VDD VBU sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, quiets dac gates
XCBUC VDD VBUC sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF
XCAZ VAZ VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 800 fF, holds vaz during auto-zero
.ends bias
