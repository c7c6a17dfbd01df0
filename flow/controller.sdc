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

# The comparators are clocked from the net that feeds the clk port, so their outputs count from
# the edge at the port, and the insertion delay of the tree stays in the hold checks. A decision
# lands within 1.0 ns at 1 mV overdrive, with 0.1 ns of bridge and wire, and never before 0.15 ns.
set_input_delay -clock clk_fast -max 1.1 [get_ports {up high low}]
set_input_delay -clock clk_fast -min 0.15 [get_ports {up high low}]

# CLK_FINE passes a gate of the power-down block that matches the clock's, so it reaches its port
# within -0.05 to +0.15 ns of the clock's edge there. It changes on that edge and is taken by the
# fine gate and the busy gate's latch, which close only after the tree's insertion delay, so the
# hold repair delays it behind the tree.
set_input_delay -clock clk_fast -max 0.15 [get_ports clk_fine]
set_input_delay -clock clk_fast -min -0.05 [get_ports clk_fine]

# The fine gate, the fine group and bit gates and the turn gate hold their clock high while shut, so
# their enables change while the clock is high and must change only after the rising edge that ends
# the low phase. OpenSTA pairs the hold check that it infers on such a gate with the rising edge one
# period before the one that launches the enable, which no path can violate, so a hold multiplier of
# -1 puts the check on the launching edge. The placer may swap the two inputs of a gate, so both are
# named, and the one that carries the clock is no endpoint.
set held [get_pins -of_objects [get_cells {fine_gate.gate fine_group[*].gate.gate turn_gate.gate}] \
    -filter "direction == input"]
set_multicycle_path -hold -1 -to $held

# UP reaches the enables of the fine group, bit and turn gates. In guard and fine tuning it changes
# only after the edges between fine steps, on which the fine clock stays high. In burst the group and
# bit enables are held by the mode, and an early pulse of the turn gate loads the UP that the edge
# would load. UP therefore has no hold requirement at these gates.
set_false_path -hold -from [get_ports up] -to $held

# the codes, READY, BURST and AWAKE reach the array's NAND2 drivers and the power-down block through
# 0.3 ns of bridge and gate
set codes [get_ports {coarse[*] fine_array[*] ready burst awake}]
set_output_delay {*}$outside -max 0.3 $codes
set_output_delay {*}$outside -min 0.0 $codes

# MAIN_EN changes after a rising edge and is taken by the main comparator's clock gate, a latch open
# while CLK_FAST is low, so it must settle before the next rising edge at the port
set_output_delay -clock clk_fast -max 0.3 [get_ports main_en]
set_output_delay -clock clk_fast -min 0.0 [get_ports main_en]

# RST_N is asynchronous to CLK_FAST and is released through the two-stage synchronizer
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
