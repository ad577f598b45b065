.subckt lna_core VDD VSS RFIN TANK MIX VBP VBPC VCAS

* input stage
xcin RFIN G1 sky130_fd_pr__cap_mim_m3_1 w=90 l=90 $ 3 x 3 units of 30 um, 16 pf: a larger cin adds more bottom plate on g1 than it saves in series reactance
xm1 D1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=504 l=0.15 nf=144 ad=73.08 as=74.09 pd=545.8 ps=553.3 $ 144 fingers of 3.5 um contacted at both ends for about 2 ohm of gate with the bars, wide for gm/id near 12 at tt
xcf G1 D1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the kit's smallest mim, 2 ff; with cgd1 and the g1 to d1 wiring it gives about 8 ms of g, and a larger mim adds susceptance at g1 and lowers the stage gain, which costs nf and s11
xrb D1 G1 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4 $ about 420 ohm at tt, body at least 0.51 long for the kit rules; through the stage gain near 120 degrees it gives about half of g and cancels most of the input susceptance
xcl D1 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ token 8 ff, m2's gate through xcc2 is the rest of cl

* load, 64 units of w 40 l 0.5, each with a w 4.5 l 0.15 cascode
* the cascode is kept narrow because its drain capacitance lands on d1
xmp S1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2560 l=0.5 nf=256 ad=371.2 as=374.1 pd=2634 ps=2655 $ 64 units, gm/id near 8 keeps its noise a small share of m1's
xmpc D1 VBPC S1 VDD sky130_fd_pr__pfet_01v8 w=288 l=0.15 nf=64 ad=41.76 as=43.06 pd=306.6 ps=316.1 $ 64 cascode units, narrow to keep drain capacitance off d1

* second stage, ac-coupled
xcc2 D1 G2 sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 2 x 2 units of 30 um, 7.2 pf, large against m2's gate so little of d1's swing is lost
xm2 S2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=32 ad=20.3 as=46.86 pd=149.3 ps=170.2 $ 32 copies of xm2b at 3.3 ma; half the width that gm/id alone asks for, because its gate is most of cl and a smaller cl raises the stage-1 gain
xm3 TANK VCAS S2 VSS sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=40 ad=20.3 as=21.32 pd=151.6 ps=159.2 $ near the vcas replica's density, isolates the tank from d1
xc2 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 1.0 pf, tunes 2.6 nh with cdb3, the mixer and the wiring to about 2.46 ghz at tt, so the cap corners move the peak either side of the band
xcc TANK MIX sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 2 x 2 units of 20 um, 3.2 pf, about 1 db of loss into the mixer

* stage 2 bias
* one load unit feeds xm2b, a one-finger copy of m2, so i2 follows the held code at about 0.42 i1 and the gain tracks the calibration.
xmp2 FEED2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ one load unit
xmp2c VB2 VBPC FEED2 VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ one load cascode unit
xm2b VB2 VB2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.375 l=0.15 nf=1 ad=1.3125 as=1.3125 pd=9.35 ps=9.35 $ one finger of m2
xrg2 G2 VB2 VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20 kohm, keeps the gate feed off d1
xcb2 VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf, holds the diode's noise off g2

* bias bypass
xcbp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 2 x 2 units of 22.5 um, 4 pf, holds the load gate to vdd at rf
xcbpc VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pf, as xcbp
xccas VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 1 pf, grounds the m3 gate at rf; small, because the 10 ua vcas leg must charge it within the start-up time

* supply decap, eight damped sections of 6 pf and about 50 ohm, and 15 pf undamped
* the undamped part holds vdd near 4 ohm at 2.44 ghz, because the return current of stage 2 through vdd otherwise adds about 1.4 ms of conductance to d1.
* the damped sections hold the package resonance near 0.9 ghz to a q of about 0.75.
xcu1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 2 x 2 units of 25 um, 5 pf undamped
xcu2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ as xcu1
xcu3 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ as xcu1
xcd1 VDD n1 sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ 2 x 2 units of 27.5 um, 6 pf section
xrd1a n1 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.52 $ two strips, about 50 ohm per section
xrd1b n1 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.52 $ as xrd1a
xcd2 VDD n2 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xrd2a n2 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.52
xrd2b n2 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.52
xcd3 VDD n3 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xrd3a n3 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.52
xrd3b n3 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.52
xcd4 VDD n4 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xrd4a n4 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.52
xrd4b n4 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.52
xcd5 VDD n5 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xrd5a n5 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.52
xrd5b n5 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.52
xcd6 VDD n6 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xrd6a n6 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.52
xrd6b n6 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.52
xcd7 VDD n7 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xrd7a n7 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.52
xrd7b n7 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.52
xcd8 VDD n8 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xrd8a n8 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.52
xrd8b n8 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.52
.ends lna_core
