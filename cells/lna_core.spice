.subckt lna_core VDD VSS RFIN TANK MIX VBP VBPC VCAS

* input stage
xcin RFIN G1 sky130_fd_pr__cap_mim_m3_1 w=105 l=105 $ 22 pf, so the coupling costs little of the match
xm1 D1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=280 l=0.18 nf=40 ad=40.6 as=42.63 pd=291.6 ps=306.2 $ 66 ms at 6.3 ma, l 0.18 halves gds1
xcf D1 G1 sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 162 ff, with cgd1 sets the 50 ohm match
xrb D1 G1 VSS sky130_fd_pr__res_high_po w=0.69 l=3.5 $ about 2.2 kohm, its feedback trims the input susceptance
xcl D1 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ small, because m2 and the load already give cl near 3 cf

* load, 64 units of w 32 l 0.5, each with a w 4 l 0.15 cascode
* the cascode is kept narrow because its drain capacitance lands on d1
xmp S1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2048 l=0.5 nf=256 ad=297 as=299.3 pd=2122 ps=2139
xmpc D1 VBPC S1 VDD sky130_fd_pr__pfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=38.28 pd=274.6 ps=283.1

* second stage
xm2 S2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=196 l=0.18 nf=28 ad=28.42 as=30.45 pd=204.1 ps=218.7 $ 3.9 ma with s2 near 0.48 v, same l as m1
xm3 TANK VCAS S2 VSS sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=20 ad=20.3 as=22.33 pd=145.8 ps=160.4
xc2 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ 2.3 pf, tunes 1.5 nh with cdb3 and the mixer to 2.44 ghz
xcc TANK MIX sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pf, about 1 db of loss into the mixer

* bias bypass
xcbp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcbpc VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xccas VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* damped supply decap, eight sections of 6 pf and about 100 ohm
* 48 pf behind about 13 ohm holds the package resonance near 0.7 ghz to a q of about 0.35
xcd1 VDD n1 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xrd1 n1 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xcd2 VDD n2 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xrd2 n2 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xcd3 VDD n3 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xrd3 n3 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xcd4 VDD n4 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xrd4 n4 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xcd5 VDD n5 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xrd5 n5 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xcd6 VDD n6 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xrd6 n6 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xcd7 VDD n7 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xrd7 n7 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xcd8 VDD n8 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xrd8 n8 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5

* wire estimates
cw_rfin RFIN VSS 20f $ wire estimate
cw_d1 D1 VSS 15f $ wire estimate
cw_tank TANK VSS 30f $ wire estimate
cw_mix MIX VSS 20f $ wire estimate
.ends lna_core
