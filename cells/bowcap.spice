.subckt bowcap VDD VSS RFIN TANK MIX IREF B0 B1 B2 B3 B4 B5 HALF CALEN STEP AZ STROBE CMP

* amplifier
XCORE VDD VSS RFIN TANK MIX VBP VBPC VCAS lna_core

* bias and code
XBIAS VDD VSS IREF IDAC VBU VBUC VBP VBPC VCAS VAZ bias
XDAC VDD VSS VBU VBUC D0 D1 D2 D3 D4 D5 D0N D1N D2N D3N D4N D5N DH DHN IDAC dac

* constant-gm comparison
XGM VDD VSS VBP VBPC VAZ CE CEN ST STN AZI AZN INP INN gm_cal
XCMP VDD VSS STB INP INN OUT strongarm

* kit buffers at every digital input
XBUF0 B0 VSS VSS VDD VDD D0 sky130_fd_sc_hd__buf_2
XINV0 D0 VSS VSS VDD VDD D0N sky130_fd_sc_hd__inv_2
XBUF1 B1 VSS VSS VDD VDD D1 sky130_fd_sc_hd__buf_2
XINV1 D1 VSS VSS VDD VDD D1N sky130_fd_sc_hd__inv_2
XBUF2 B2 VSS VSS VDD VDD D2 sky130_fd_sc_hd__buf_2
XINV2 D2 VSS VSS VDD VDD D2N sky130_fd_sc_hd__inv_2
XBUF3 B3 VSS VSS VDD VDD D3 sky130_fd_sc_hd__buf_2
XINV3 D3 VSS VSS VDD VDD D3N sky130_fd_sc_hd__inv_2
XBUF4 B4 VSS VSS VDD VDD D4 sky130_fd_sc_hd__buf_2
XINV4 D4 VSS VSS VDD VDD D4N sky130_fd_sc_hd__inv_2
XBUF5 B5 VSS VSS VDD VDD D5 sky130_fd_sc_hd__buf_2
XINV5 D5 VSS VSS VDD VDD D5N sky130_fd_sc_hd__inv_2
XBUFH HALF VSS VSS VDD VDD DH sky130_fd_sc_hd__buf_2
XINVH DH VSS VSS VDD VDD DHN sky130_fd_sc_hd__inv_2
XBUFCE CALEN VSS VSS VDD VDD CE sky130_fd_sc_hd__buf_2
XINVCE CE VSS VSS VDD VDD CEN sky130_fd_sc_hd__inv_2
XBUFST STEP VSS VSS VDD VDD ST sky130_fd_sc_hd__buf_2
XINVST ST VSS VSS VDD VDD STN sky130_fd_sc_hd__inv_2
XBUFAZ AZ VSS VSS VDD VDD AZI sky130_fd_sc_hd__buf_2
XINVAZ AZI VSS VSS VDD VDD AZN sky130_fd_sc_hd__inv_2
XBUFSB STROBE VSS VSS VDD VDD STB sky130_fd_sc_hd__buf_4
XBUFCM OUT VSS VSS VDD VDD CMP sky130_fd_sc_hd__buf_2

* wire estimates between blocks
cw_vbp VBP VSS 60f $ wire estimate, bias to core and gm_cal
cw_vbpc VBPC VSS 60f
cw_vcas VCAS VSS 40f
cw_idac IDAC VSS 30f
cw_vbu VBU VSS 20f
cw_vbuc VBUC VSS 20f
cw_vaz VAZ VSS 30f
cw_stb STB VSS 20f
.ends bowcap
