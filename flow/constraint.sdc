current_design bowcap_cal

set clock_period 62.5
create_clock -name clk -period $clock_period [get_ports clk]

# en and rst_n come from a register on clk outside the macro, and cmp from the comparator latch
# that the strobe output fires through the kit buffers. 20 ns covers either path and 1 ns is the
# earliest change after the edge.
set inputs [list [get_ports rst_n] [get_ports en] [get_ports cmp]]
set_input_delay -max 20 -clock clk $inputs
set_input_delay -min 1 -clock clk $inputs

# the kit buffers and the analog blocks get 20 ns before the next edge
set_output_delay -max 20 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
