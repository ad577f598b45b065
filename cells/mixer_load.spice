.subckt mixer_load MIX LOI LOQ IFI IFQ VSS
* switches
xsi MIX LOI IFI VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ w 10 l 0.15 switch, held on by loi
xsq MIX LOQ IFQ VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as xsi

* if loads, 2 kohm and 0.2 pf each
xri IFI VSS VSS sky130_fd_pr__res_high_po w=1.41 l=7.7 $ about 2 kohm if load
xrq IFQ VSS VSS sky130_fd_pr__res_high_po w=1.41 l=7.7 $ as xri
xci IFI VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf if load
xcq IFQ VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as xci
.ends mixer_load
