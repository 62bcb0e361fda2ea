# Coeta sequencer constraints

current_design coeta_sequencer

# Clock
set period [expr {1.0e9 / 32768.0}]
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs
set inputs [list [get_ports pd] [get_ports dem_en] [get_ports {trim[*]}]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# The reset synchroniser takes RST_N's release, so its two flip-flops see it only as an
# asynchronous clear. Its output reset is timed as a register path.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Outputs
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
