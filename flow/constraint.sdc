# Sequencer timing constraints

current_design lna_seq

# Clock, 124.8 MHz
set clk_period 8.013
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
# Kit buffers drive the inputs; the outputs drive small gates in the core.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Inputs from registers on clk, outputs to registers or the core
# Times count from clk at the port. rst_n is timed as if released from a
# register on clk, which is how the release must be kept away from an edge.
set io_budget [expr {0.2 * $clk_period}]
set inputs [get_ports {rst_n en tpre[*]}]
set_input_delay -clock clk -max $io_budget $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max $io_budget [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# On-chip variation, 5 % on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
