# CLOCK
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# PORT ENVIRONMENT
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# COMPARATOR DECISION
# The comparator is strobed on the clk rise and its decision is registered on
# the next fall, so it is given half of that half cycle to resolve.
set_input_delay -clock clk -max 5.0 [get_ports dec]
set_input_delay -clock clk -min 0.0 [get_ports dec]

# DAC SELECTS, STROBE AND STATUS
# Launched on the fall, the selects must have settled by the next rise, which
# may strobe the comparator, and the strobe's enable must be in place before
# that rise too. Half of the half cycle is left to the DAC.
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ASYNCHRONOUS CLEAR
# en and bias_ok clear the reset synchroniser without a clock, and its two
# stages take up the release. Only a bound is kept, with no removal check.
set clear_inputs [get_ports {en bias_ok}]
set_input_delay -clock clk 0.0 $clear_inputs
set_max_delay 10.0 -ignore_clock_latency -from $clear_inputs
set_false_path -hold -from $clear_inputs
