.subckt bias VDD VSS IREF IDAC VBU VBUC VBP VBPC VCAS VAZ

* reference: 10 uA from IREF
XMR IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching, weak-moderate inversion at 10 uA

* dac unit gate bias: five dac units at 11.75 uA, diode through the cascode
XMRU VBU IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4.7 L=2 nf=1 ad=1.363 as=1.363 pd=9.98 ps=9.98 $ 4.7:4 with XMR, 2.35 uA a dac unit centres the typical code
XMPU XU VBU VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.48 $ five dac source units
XMPUC VBU VBUC XU VDD sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=5 ad=0.725 as=0.87 pd=7.9 ps=9.48 $ five dac cascode units

* dac cascode gate: a long diode at 10 uA sits 0.25 V below the unit's source gate
XMRC VBUC IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with XMR
XMPB VBUC VBUC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak w/l sets vsg about 0.35 V above the units

* dac current sink
XMI IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=48 L=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ wide so IDAC stays near 0.72 V, dac cascodes keep headroom at ss

* load unit diode: one unit of the first-stage load
XMP VBP IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=48 L=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 1:1 with XMI, wide for low vdsat at 0.3 V drain
XMPS XP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ one load unit
XMPC VBP VBPC XP VDD sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ one load cascode unit

* load cascode gate: quarter current through 8.5 kohm below a quarter unit
XMQ VBPC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ quarter of XMI
XMQS VQ VQ VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter unit, one finger of the load unit
XRQ VQ VBPC VSS sky130_fd_pr__res_high_po w=0.35 l=9 $ about 8.5 kohm, 0.26 V at the typical code for the load source vsd

* stage-two cascode gate: a 1:100 replica of M3 on 10 kohm puts S2 near 0.5 V
XMCR NCG NCG VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA pmos mirror diode, low vdsat
XMCN NCG IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with XMR
XMCP VCAS NCG VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 40 uA, vsd near 0.2 V at ss_m40
XMCD VCAS VCAS NR3 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ M3 density at 40 uA
XRCAS NR3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=11 $ about 10 kohm, the vds that M2 needs to mirror M1

* comparator reference: 10 uA into 20 kohm
XMAZ VAZ NCG VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA from the pmos mirror
XRAZ VAZ VSS VSS sky130_fd_pr__res_high_po w=0.35 l=21 $ about 20 kohm, vaz near 0.2 V

* bypass
XCBU VDD VBU sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, quiets dac gates
XCBUC VDD VBUC sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF
XCAZ VAZ VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 800 fF, holds vaz during auto-zero
.ends bias
