# Wake-up sequencer constraints
current_design wake_seq

create_clock -name clk -period 1000 [get_ports clk]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay 0 -clock clk [get_ports {en bias_ok}]
set_output_delay 0 -clock clk [all_outputs]

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en and bias_ok change at any time and reach the registers only as resets. A release
# meets either a first synchroniser stage or a register whose D already holds its
# reset value, so recovery, removal and the paths through the clears are not timed.
set_false_path -from [get_ports {en bias_ok}] -to [all_registers]

# The clear on a falling en or bias_ok reaches the outputs without the clock, so it
# is bounded as a plain delay instead.
set_max_delay 10 -from [get_ports {en bias_ok}] -to [all_outputs]
