current_design qtank_lock

# CLOCKS
set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]

# The replica oscillator divided by 32 reaches about 171 MHz at its fastest
create_clock -name replica_div -period 5.0 [get_ports replica_div]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The enable and the handshake cross through two-flop synchronisers, and the count is read once it has
# been still for two reference cycles, so no path between the two clocks is timed
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks replica_div]

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set data_inputs [get_ports {rst request target_count[*]}]
set_input_delay -clock clk -max 5.0 $data_inputs
set_input_delay -clock clk -min 0.5 $data_inputs
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
