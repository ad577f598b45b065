* calibration logic through d_cosim, Verilator build of rtl/bowcap_cal.sv
* only one instance per run: the shim keeps its output history in static storage
.subckt cal_logic VDD VSS CLK RST_N EN CMP B0 B1 B2 B3 B4 B5 HALF CALEN STEP AZ STROBE DONE

* inputs, element 0 is in[3]
ain [CMP EN RST_N CLK] [cmp_d en_d rst_n_d clk_d] cal_logic_in
.model cal_logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p

* logic, delay stands in for the flip-flops' clock to output
alogic [cmp_d en_d rst_n_d clk_d]
+ [done_d strobe_d az_d step_d calen_d half_d b5_d b4_d b3_d b2_d b1_d b0_d] cal_logic_sar
.model cal_logic_sar d_cosim simulation="$ROOT/build/cosim/bowcap_cal_cosim.so" delay=300p

* outputs into the kit buffers
aout [done_d strobe_d az_d step_d calen_d half_d b5_d b4_d b3_d b2_d b1_d b0_d]
+ [DONE STROBE AZ STEP CALEN HALF B5 B4 B3 B2 B1 B0] cal_logic_out
.model cal_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p
.ends cal_logic
