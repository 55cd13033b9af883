current_design wake_sequencer

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ASYNCHRONOUS INPUTS
# PD, FLAG_RAW and CPOL have no timing to CLK. PD clears every register directly, and at its release
# only the first stages of the three synchronisers can see a D other than their cleared state.
set_input_delay 0 -clock clk [get_ports {pd flag_raw cpol}]
set_false_path -from [get_ports {pd flag_raw cpol}]

# OUTPUTS
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {flag polarity}]
