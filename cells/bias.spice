.subckt bias VDD VSS IREF IDAC VBU VBUC VBP VBPC VCAS VAZ

* reference: 10 uA from IREF
XMR IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching, weak-moderate inversion at 10 uA

* dac unit gate bias: five dac units at 10 uA, diode through the cascode
XMRU VBU IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with XMR
XMPU XU VBU VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.48 $ five dac source units
XMPUC VBU VBUC XU VDD sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=5 ad=0.725 as=0.87 pd=7.9 ps=9.48 $ five dac cascode units

* dac cascode gate: a long diode at 10 uA sits 0.25 V below the unit's source gate
XMRC VBUC IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with XMR
XMPB VBUC VBUC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak w/l sets vsg about 0.35 V above the units

* dac current sink
XMI IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=1 nf=4 ad=3.48 as=4.35 pd=27.48 ps=34.35 $ wide so IDAC stays near 0.75 V, dac cascodes keep headroom

* load unit diode: one unit of the first-stage load
XMP VBP IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=1 nf=4 ad=3.48 as=4.35 pd=27.48 ps=34.35 $ 1:1 with XMI, wide for low vdsat at 0.3 V drain
XMPS XP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=4 ad=4.64 as=5.8 pd=38.32 ps=46.4 $ one load unit
XMPC VBP VBPC XP VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one load cascode unit

* load cascode gate: quarter current through 12 kohm below a quarter unit
XMQ VBPC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ quarter of XMI
XMQS VQ VQ VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ quarter unit, same vsg as the load
RQ VQ VBPC VSS sky130_fd_pr__res_high_po w=0.35 l=9 $ about 8.5 kohm, 0.25 V at the nominal code for the load source vsd

* stage-two cascode gate: a 1:100 replica of M3 on 12 kohm puts S2 near 0.5 V
XMCR NCG NCG VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA pmos mirror diode, low vdsat
XMCN NCG IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with XMR
XMCP VCAS NCG VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 40 uA, vsd near 0.2 V at ss_m40
XMCD VCAS VCAS NR3 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ M3 density at 40 uA
RCAS NR3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=11 $ about 10 kohm, the vds that M2 needs to mirror M1

* comparator reference: 10 uA into 20 kohm
XMAZ VAZ NCG VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA from the pmos mirror
RAZ VAZ VSS VSS sky130_fd_pr__res_high_po w=0.35 l=21 $ about 20 kohm, vaz near 0.2 V

* bypass
XCBU VDD VBU sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, quiets dac gates
XCBUC VDD VBUC sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF
XCAZ VAZ VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 800 fF, holds vaz during auto-zero
.ends bias
