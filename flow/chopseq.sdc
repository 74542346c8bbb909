current_design chopseq

# CLOCK
# The platform takes synthesis's delay target from the first 'set clk_period' line, so the
# name stays.
set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]

# PORTS
# Input and output delays of 60 % of the period leave the SAR controller most of each cycle
# for its own logic and wiring, and the sequencer keeps 12.5 ns for each port path.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set budget [expr {0.6 * $clk_period}]
set_input_delay -clock clk -max $budget $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max $budget [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
