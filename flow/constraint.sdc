# TERM_CAL timing at the IP's pins
current_design term_cal

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Ports
# The StrongARM latch strobes while clk is low, so cmp is timed from the falling edge. Its maximum
# delay is the decision time that benches/trim.sp checks every answer against, and a test holds the
# two equal. rst_n comes from the bench on the rising edge. The minimum delays stand for the sources'
# own clock-to-output time.
set cmp_decision 6.0
set_input_delay -clock clk -clock_fall -max $cmp_decision [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports cmp]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
