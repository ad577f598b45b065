.subckt gm_cal VDD VSS VBP VBPC VAZ CALEN CALENN STEP STEPN AZ AZN INP INN

* feed cascode gate: its own divider, higher than VBPC, on only while calen is high
* the feeds see vgs(2i) of mr on their drains, about 0.1 V above d1, so their cascodes need a higher gate than the load's.
xfen FE CALENN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable switch, a few mV at 6 uA
xfq VF VF FE VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a sixteenth of a load unit, as in bias
xrfa VF VFC VSS sky130_fd_pr__res_high_po w=0.35 l=29.4 $ about 27 kohm
xrfb VFC VSS VSS sky130_fd_pr__res_high_po w=0.35 l=40.6 $ about 38 kohm, vfc near 0.58 of vf against 0.28 for VBPC

* cascode gates, pulled to vdd when idle
xcgon VFC CALEN CG VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ cascode gate pass, carries no dc current
xcgop VFC CALENN CG VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ as xcgon, pmos half
xcgoff CG CALEN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ pulls the cascode gates to vdd, feeds off after done
xcbon CG STEP CGB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ as xcgon, steers feed b into mr
xcbop CG STEPN CGB VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ as xcgop
xcboff CGB STEP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ as xcgoff
xcdon CG STEPN CGD VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ as xcgon, steers feed b into rgm
xcdop CG STEP CGD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ as xcgop
xcdoff CGD STEPN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ as xcgoff

* feed a, 8 units into mr
xsa SA VBP VDD VDD sky130_fd_pr__pfet_01v8 W=320 L=0.5 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9 $ 8 load units
xca D CG SA VDD sky130_fd_pr__pfet_01v8 W=108 L=0.15 nf=24 ad=15.66 as=16.96 pd=60.96 ps=66.04 $ three times 8 load cascodes, so the feed keeps its vdsat with D at vgs(2i)

* feed b, 8 units, into mr while step is high and into rgm while it is low
xsb SB VBP VDD VDD sky130_fd_pr__pfet_01v8 W=320 L=0.5 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9 $ 8 load units
xcb D CGB SB VDD sky130_fd_pr__pfet_01v8 W=108 L=0.15 nf=24 ad=15.66 as=16.96 pd=60.96 ps=66.04 $ as xca
xcr DR CGD SB VDD sky130_fd_pr__pfet_01v8 W=108 L=0.15 nf=24 ad=15.66 as=16.96 pd=60.96 ps=66.04 $ as xca, other side of the steering pair

* copy of mr above rgm
* it holds feed b at vgs(i) + i rgm, which equals vgs(2i) at the crossing, so feed b sees the same drain voltage on both sides.
xmd DR DR R VSS sky130_fd_pr__nfet_01v8 W=63 L=0.15 nf=18 ad=9.135 as=10.15 pd=68.22 ps=75.8 $ as mr

* rgm to ground, eight strips in parallel
xrgm1 R VSS VSS sky130_fd_pr__res_high_po w=5.73 l=7.6 $ 63 ohm at tt for gm1 near 97 ms, long strips keep the head near an eighth
xrgm2 R VSS VSS sky130_fd_pr__res_high_po w=5.73 l=7.6 $ as xrgm1
xrgm3 R VSS VSS sky130_fd_pr__res_high_po w=5.73 l=7.6 $ as xrgm1
xrgm4 R VSS VSS sky130_fd_pr__res_high_po w=5.73 l=7.6 $ as xrgm1
xrgm5 R VSS VSS sky130_fd_pr__res_high_po w=5.73 l=7.6 $ as xrgm1
xrgm6 R VSS VSS sky130_fd_pr__res_high_po w=5.73 l=7.6 $ as xrgm1
xrgm7 R VSS VSS sky130_fd_pr__res_high_po w=5.73 l=7.6 $ as xrgm1
xrgm8 R VSS VSS sky130_fd_pr__res_high_po w=5.73 l=7.6 $ as xrgm1

* replica
xmr D D VSS VSS sky130_fd_pr__nfet_01v8 W=63 L=0.15 nf=18 ad=9.135 as=10.15 pd=68.22 ps=75.8 $ w1/8 at l1: 18 of m1's 144 fingers of 3.5 um
cw_d D VSS 30f $ wire estimate
cw_r R VSS 30f $ wire estimate

* sampling caps, unit 1 pf
* sp sums the steps of d and r, so it moves by (i rgm - (vgs(2i) - vgs(i))) / 2 when step falls.
* sn carries two dummies to match.
xcs1 SP D sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ unit, five times the preamp gate
xcs2 SP R sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ as xcs1
xcs3 SN VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ dummy of xcs1
xcs4 SN VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ dummy of xcs2
xazp SP AZ VAZ VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=1.42 ps=1.42 $ auto-zero switch, small for little charge
xazn SN AZ VAZ VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=1.42 ps=1.42 $ as xazp
xazdp SP AZN SP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ half size, takes back the channel charge
xazdn SN AZN SN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ as xazdp

* first preamp stage, its offset stored on xcap and xcan while az is high
xpen PE CALENN VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ enable switch, off when calen is low
xpt PT VBP PE VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ one load unit
xpp PO SP PT VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=8 ad=5.8 as=5.8 pd=44.6 ps=44.6 $ wide for gm/id near 18
xpn PN SN PT VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=8 ad=5.8 as=5.8 pd=44.6 ps=44.6 $ as xpp
xrlp PO VSS VSS sky130_fd_pr__res_high_po w=0.69 l=33 $ 16 kohm, gain near 9
xrln PN VSS VSS sky130_fd_pr__res_high_po w=0.69 l=33 $ as xrlp

* coupling to the second stage
xcap AP PO sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pf against 0.2 pf of second stage gate
xcan AN PN sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ as xcap
xazap AP AZ VAZ VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=1.42 ps=1.42 $ as xazp
xazan AN AZ VAZ VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=1.42 ps=1.42 $ as xazp
xazdap AP AZN AP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ half size, takes back the channel charge
xazdan AN AZN AN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ as xazdp

* second preamp stage, its offset stored on the comparator coupling caps
* the first stage alone leaves the strongarm offset at about 0.4 mv on sp, so a second gain stage divides it again.
xpen2 PE2 CALENN VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ as xpen
xpt2 PT2 VBP PE2 VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ one load unit, as xpt
xqp QO AP PT2 VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=8 ad=5.8 as=5.8 pd=44.6 ps=44.6 $ as the first stage
xqn QN AN PT2 VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=8 ad=5.8 as=5.8 pd=44.6 ps=44.6 $ as xqp
xrlqp QO VSS VSS sky130_fd_pr__res_high_po w=0.69 l=33 $ 16 kohm, as xrlp
xrlqn QN VSS VSS sky130_fd_pr__res_high_po w=0.69 l=33 $ as xrlqp

* coupling to the comparator, the two inverting stages cancel
xccp INP QO sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pf against 0.3 pf of strongarm input
xccn INN QN sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ as xccp
xaop INP AZ VAZ VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=1.42 ps=1.42 $ as xazp
xaon INN AZ VAZ VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=1.42 ps=1.42 $ as xazp
xaodp INP AZN INP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ half size, takes back the channel charge
xaodn INN AZN INN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ as xazdp
cw_inp INP VSS 20f $ wire estimate
cw_inn INN VSS 20f $ wire estimate

.ends gm_cal
