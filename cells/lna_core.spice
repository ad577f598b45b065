.subckt lna_core VDD VSS RFIN TANK MIX VBP VBPC VCAS

* input stage
xcin RFIN G1 sky130_fd_pr__cap_mim_m3_1 w=150 l=150 $ 45 pf, its reactance adds to the input susceptance
xm1 D1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=350 l=0.15 nf=40 ad=50.75 as=53.29 pd=361.6 ps=379.7 $ 80 ms at 7.7 ma, l 0.15 for the lower channel noise
xcf D1 G1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 60 ff, cgd1 adds about 100 ff
xrb D1 G1 VSS sky130_fd_pr__res_high_po w=0.69 l=1.2 $ about 1.1 kohm, its feedback trims the input susceptance
xcl D1 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ small, because m2 and the load already give cl near 5 cf

* load, 64 units of w 40 l 0.5, each with a w 4.5 l 0.15 cascode
* the cascode is kept narrow because its drain capacitance lands on d1
xmp S1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2560 l=0.5 nf=256 ad=371.2 as=374.1 pd=2634 ps=2655 $ 64 units, gm/id near 8 keeps its noise a small share of m1's
xmpc D1 VBPC S1 VDD sky130_fd_pr__pfet_01v8 w=288 l=0.15 nf=64 ad=41.76 as=43.06 pd=306.6 ps=316.1 $ 64 cascode units, narrow to keep drain capacitance off d1

* second stage
xm2 S2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=175 l=0.15 nf=20 ad=25.38 as=27.91 pd=180.8 ps=198.9 $ 3.3 ma with s2 near 0.52 v, same l as m1
xm3 TANK VCAS S2 VSS sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=20 ad=20.3 as=22.33 pd=145.8 ps=160.4 $ cascode at m2's current density, isolates the tank from d1
xc2 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 $ 1.5 pf, tunes 2 nh with cdb3 and the mixer to 2.44 ghz
xcc TANK MIX sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pf, about 1 db of loss into the mixer

* bias bypass
xcbp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pf, holds the load gate to vdd at rf
xcbpc VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pf, as xcbp
xccas VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pf, grounds the m3 gate at rf

* supply decap, eight damped sections of 6 pf and about 50 ohm, and 15 pf undamped
* the undamped part holds vdd near 4 ohm at 2.44 ghz, because the return current of stage 2 through vdd otherwise adds about 1.4 ms of conductance to d1.
* the damped sections hold the package resonance near 0.9 ghz to a q of about 0.75.
xcu1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf undamped
xcu2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ as xcu1
xcu3 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ as xcu1
xcd1 VDD n1 sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ 6 pf section
xrd1a n1 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 $ two strips, about 50 ohm per section
xrd1b n1 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 $ as xrd1a
xcd2 VDD n2 sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ as section 1
xrd2a n2 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 $ as section 1
xrd2b n2 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 $ as section 1
xcd3 VDD n3 sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ as section 1
xrd3a n3 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 $ as section 1
xrd3b n3 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 $ as section 1
xcd4 VDD n4 sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ as section 1
xrd4a n4 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 $ as section 1
xrd4b n4 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 $ as section 1
xcd5 VDD n5 sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ as section 1
xrd5a n5 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 $ as section 1
xrd5b n5 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 $ as section 1
xcd6 VDD n6 sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ as section 1
xrd6a n6 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 $ as section 1
xrd6b n6 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 $ as section 1
xcd7 VDD n7 sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ as section 1
xrd7a n7 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 $ as section 1
xrd7b n7 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 $ as section 1
xcd8 VDD n8 sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ as section 1
xrd8a n8 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 $ as section 1
xrd8b n8 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 $ as section 1

* wire estimates
cw_rfin RFIN VSS 20f $ wire estimate
cw_d1 D1 VSS 15f $ wire estimate
cw_tank TANK VSS 30f $ wire estimate
cw_mix MIX VSS 20f $ wire estimate
.ends lna_core
