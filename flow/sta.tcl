read_liberty $::env(STA_LIB)
read_verilog $::env(STA_NETLIST)
link_design wake_sequencer
read_spef $::env(STA_SPEF)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
