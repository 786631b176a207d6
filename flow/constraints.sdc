current_design dunlink_logic

set period 73.7
set input_budget [expr {0.2 * $period}]
set output_budget [expr {0.1 * $period}]

# CLOCKS
create_clock -name clk -period $period [get_ports clk]

# Created on the gate after the divider's register, because one on the register's own output
# stops the tree builder. No clock is created on clock_gate's output, because OpenSTA would then
# drop the gating check on its enable.
create_generated_clock -name clock_slow -divide_by 8 -source [get_pins clock_gate/X] \
  -master_clock clk [get_pins slow_clock_gate/X]

# reset_n rises only while the divider holds divider_tap low, so the slow gate's B input never
# passes an edge. Without this OpenSTA takes the reset synchroniser and its hold buffers into
# clock_slow's late latency, and the flow then keeps adding hold buffers behind it.
set_disable_timing -from B -to X [get_cells slow_clock_gate]

# INPUTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# The PMIC launches send from the falling edge of clk.
set_input_delay -clock clk -clock_fall -max $input_budget [get_ports send]
set_input_delay -clock clk -clock_fall -min 0 [get_ports send]
set_input_delay -clock clk -max $input_budget [get_ports data]
set_input_delay -clock clk -min 0 [get_ports data]

# code and search hold still while the logic runs.
set_false_path -from [get_ports {code[*] search}]

# Asynchronous into their two-flop synchronisers
set_false_path -from [get_ports {rx_data reset_b}]

# OUTPUTS
set_output_delay -clock clk -max $output_budget [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
