# CLK_FAST at 250 MHz drives every register, directly or through the clock gates
create_clock -name clk_fast -period 4.0 [get_ports clk]
set_clock_uncertainty -setup 0.05 [get_clocks clk_fast]
set_clock_uncertainty -hold 0.02 [get_clocks clk_fast]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port environment
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {clk_fine rst_n up high low}]
set_load 0.01 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_fast]

# comparator outputs resolve within 1 ns of the rising edge and are captured on the falling edge
set_input_delay {*}$outside -max 1.0 [get_ports {up high low}]
set_input_delay {*}$outside -min 0.1 [get_ports {up high low}]

# CLK_FINE toggles just after each rising edge of CLK_FAST and is sampled as data on the falling edge
set_input_delay {*}$outside -max 0.5 [get_ports clk_fine]
set_input_delay {*}$outside -min 0.0 [get_ports clk_fine]

# the codes, READY and BURST reach the array's NAND2 drivers through 0.3 ns of bridge and gate
set codes [get_ports {coarse[*] fine_array[*] ready burst}]
set_output_delay {*}$outside -max 0.3 $codes
set_output_delay {*}$outside -min 0.0 $codes

# MAIN_EN changes after the falling edge and must settle at the main comparator's clock gate before the rising edge
set_output_delay {*}$outside -max 0.3 [get_ports main_en]
set_output_delay {*}$outside -min 0.0 [get_ports main_en]

# RST_N is asynchronous to CLK_FAST and is released through the two-stage synchronizer
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
