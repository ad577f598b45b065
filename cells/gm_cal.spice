.subckt gm_cal VDD VSS VBP VBPC VAZ CALEN CALENN STEP STEPN AZ AZN INP INN

* cascode gates, pulled to vdd when idle
xcgon VBPC CALEN CG VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xcgop VBPC CALENN CG VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xcgoff CG CALEN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xcbon CG STEP CGB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xcbop CG STEPN CGB VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xcboff CGB STEP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xcdon CG STEPN CGD VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xcdop CG STEP CGD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xcdoff CGD STEPN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* feed a, 8 units into mr
xsa SA VBP VDD VDD sky130_fd_pr__pfet_01v8 W=256 L=0.5 nf=32 ad=37.1 as=37.1 pd=274.6 ps=274.6 $ 8 load units
xca D CG SA VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=4.64 pd=36.6 ps=36.6 $ 8 load cascodes

* feed b, 8 units, into mr while step is high and into rgm while it is low
xsb SB VBP VDD VDD sky130_fd_pr__pfet_01v8 W=256 L=0.5 nf=32 ad=37.1 as=37.1 pd=274.6 ps=274.6 $ 8 load units
xcb D CGB SB VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=4.64 pd=36.6 ps=36.6 $ 8 load cascodes
xcr DR CGD SB VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=4.64 pd=36.6 ps=36.6 $ other side of the steering pair

* copy of mr above rgm
* it holds feed b at vgs(i) + i rgm, which equals vgs(2i) at the crossing, so feed b sees the same drain voltage on both sides.
xmd DR DR R VSS sky130_fd_pr__nfet_01v8 W=35 L=0.18 nf=5 ad=4.87 as=5.68 pd=38.16 ps=45.44 $ as mr

* rgm to ground, eight strips in parallel
xrgm1 R VSS VSS sky130_fd_pr__res_high_po w=5.73 l=12.88 $ long strips keep the head under a tenth
xrgm2 R VSS VSS sky130_fd_pr__res_high_po w=5.73 l=12.88
xrgm3 R VSS VSS sky130_fd_pr__res_high_po w=5.73 l=12.88
xrgm4 R VSS VSS sky130_fd_pr__res_high_po w=5.73 l=12.88
xrgm5 R VSS VSS sky130_fd_pr__res_high_po w=5.73 l=12.88
xrgm6 R VSS VSS sky130_fd_pr__res_high_po w=5.73 l=12.88
xrgm7 R VSS VSS sky130_fd_pr__res_high_po w=5.73 l=12.88
xrgm8 R VSS VSS sky130_fd_pr__res_high_po w=5.73 l=12.88

* replica
xmr D D VSS VSS sky130_fd_pr__nfet_01v8 W=35 L=0.18 nf=5 ad=4.87 as=5.68 pd=38.16 ps=45.44 $ w1/8 at l1: five of m1's 40 fingers
cw_d D VSS 30f $ wire estimate
cw_r R VSS 30f $ wire estimate

* sampling caps, unit 1 pf
* sp sums the steps of d and r, so it moves by (i rgm - (vgs(2i) - vgs(i))) / 2 when step falls.
* sn carries two dummies to match.
xcs1 SP D sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ unit, five times the preamp gate
xcs2 SP R sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcs3 SN VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcs4 SN VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xazp SP AZ VAZ VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=1.42 ps=1.42
xazn SN AZ VAZ VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=1.42 ps=1.42
xazdp SP AZN SP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ half size, takes back the channel charge
xazdn SN AZN SN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0

* preamp, its offset stored on cc while az is high
xpen PE CALENN VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xpt PT VBP PE VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3 $ one load unit
xpp PO SP PT VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=8 ad=5.8 as=5.8 pd=44.6 ps=44.6 $ wide for gm/id near 18
xpn PN SN PT VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=8 ad=5.8 as=5.8 pd=44.6 ps=44.6
xrlp PO VSS VSS sky130_fd_pr__res_high_po w=0.69 l=33 $ 16 kohm, gain near 9
xrln PN VSS VSS sky130_fd_pr__res_high_po w=0.69 l=33

* coupling to the comparator, crossed because the preamp inverts
xccp INN PO sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pf against 0.3 pf of strongarm input
xccn INP PN sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xaop INP AZ VAZ VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=1.42 ps=1.42
xaon INN AZ VAZ VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=1.42 ps=1.42
xaodp INP AZN INP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ half size, takes back the channel charge
xaodn INN AZN INN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0
cw_inp INP VSS 20f $ wire estimate
cw_inn INN VSS 20f $ wire estimate

.ends gm_cal
