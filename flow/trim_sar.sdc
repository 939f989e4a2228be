# trim_sar at the 100 MHz test clock
current_design trim_sar

create_clock -name test_clk -period 10.0 [get_ports {in_bus[0]}]
set_clock_uncertainty -setup 0.1 [get_clocks test_clk]
set_clock_uncertainty -hold 0.05 [get_clocks test_clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
# cmp comes from the comparator's set-reset latch, which the same test clock fires on its
# rising edge, and gets 3 ns of the period. rst_n, test_en and trim are static in a run
# and share that budget.
set inputs [get_ports {in_bus[1] in_bus[2] in_bus[3] in_bus[4] in_bus[5] in_bus[6] in_bus[7] in_bus[8]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_input_delay -clock test_clk -max 3.0 $inputs
set_input_delay -clock test_clk -min 0.1 $inputs

set_load 0.01 [all_outputs]
set_output_delay -clock test_clk -max 3.0 [all_outputs]
set_output_delay -clock test_clk -min 0.0 [all_outputs]
