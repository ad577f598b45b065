.subckt bowcap VDD VSS RFIN TANK MIX IREF B0 B1 B2 B3 B4 B5 HALF CALEN STEP AZ STROBE CMP

* amplifier
XCORE VDD VSS RFIN TANK MIX VBP VBPC VCAS lna_core $ drawn core

* bias and code
XBIAS VDD VSS IREF IDAC VBU VBUC VBP VBPC VCAS VAZ bias
XDAC VDD VSS VBU VBUC D0 D1 D2 D3 D4 D5 D0N D1N D2N D3N D4N D5N DH DHN IDAC dac

* constant-gm comparison
XGM VDD VSS VBP VBPC VAZ CE CEN ST STN AZI AZN INP INN gm_cal
XCMP VDD VSS STB INP INN OUT strongarm

* kit buffers at every digital input
XBUF0 B0 VSS VSS VDD VDD D0 sky130_fd_sc_hd__buf_2 $ input buffer, drives one side of the switches
XINV0 D0 VSS VSS VDD VDD D0N sky130_fd_sc_hd__inv_2 $ complement for the other side
XBUF1 B1 VSS VSS VDD VDD D1 sky130_fd_sc_hd__buf_2 $ input buffer, drives one side of the switches
XINV1 D1 VSS VSS VDD VDD D1N sky130_fd_sc_hd__inv_2 $ complement for the other side
XBUF2 B2 VSS VSS VDD VDD D2 sky130_fd_sc_hd__buf_2 $ input buffer, drives one side of the switches
XINV2 D2 VSS VSS VDD VDD D2N sky130_fd_sc_hd__inv_2 $ complement for the other side
XBUF3 B3 VSS VSS VDD VDD D3 sky130_fd_sc_hd__buf_2 $ input buffer, drives one side of the switches
XINV3 D3 VSS VSS VDD VDD D3N sky130_fd_sc_hd__inv_2 $ complement for the other side
XBUF4 B4 VSS VSS VDD VDD D4 sky130_fd_sc_hd__buf_2 $ input buffer, drives one side of the switches
XINV4 D4 VSS VSS VDD VDD D4N sky130_fd_sc_hd__inv_2 $ complement for the other side
XBUF5 B5 VSS VSS VDD VDD D5 sky130_fd_sc_hd__buf_2 $ input buffer, drives one side of the switches
XINV5 D5 VSS VSS VDD VDD D5N sky130_fd_sc_hd__inv_2 $ complement for the other side
XBUFH HALF VSS VSS VDD VDD DH sky130_fd_sc_hd__buf_2 $ input buffer, drives one side of the switches
XINVH DH VSS VSS VDD VDD DHN sky130_fd_sc_hd__inv_2 $ complement for the other side
XBUFCE CALEN VSS VSS VDD VDD CE sky130_fd_sc_hd__buf_2 $ input buffer, drives one side of the switches
XINVCE CE VSS VSS VDD VDD CEN sky130_fd_sc_hd__inv_2 $ complement for the other side
XBUFST STEP VSS VSS VDD VDD ST sky130_fd_sc_hd__buf_2 $ input buffer, drives one side of the switches
XINVST ST VSS VSS VDD VDD STN sky130_fd_sc_hd__inv_2 $ complement for the other side
XBUFAZ AZ VSS VSS VDD VDD AZI sky130_fd_sc_hd__buf_2 $ input buffer, drives one side of the switches
XINVAZ AZI VSS VSS VDD VDD AZN sky130_fd_sc_hd__inv_2 $ complement for the other side
XBUFSB STROBE VSS VSS VDD VDD STB sky130_fd_sc_hd__buf_4 $ strobe: strongarm clock and its four resets
XBUFCM OUT VSS VSS VDD VDD CMP sky130_fd_sc_hd__buf_2 $ decision to the pin, keeps the pin load off the latch

* wire estimates between blocks
cw_vbp VBP VSS 60f $ wire estimate, bias to core and gm_cal
cw_vbpc VBPC VSS 60f $ wire estimate
cw_vcas VCAS VSS 40f $ wire estimate
cw_idac IDAC VSS 30f $ wire estimate
cw_vbu VBU VSS 20f $ wire estimate
cw_vbuc VBUC VSS 20f $ wire estimate
cw_vaz VAZ VSS 30f $ wire estimate
cw_stb STB VSS 20f $ wire estimate
.ends bowcap
