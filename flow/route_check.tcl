read_db $::env(ROUTED_ODB)

set gates 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] eq "sky130_fd_sc_hd__dlclkp_1"} {
    incr gates
  }
}
puts "clock_gates = $gates"

set nets [check_antennas]
puts "antenna_nets = $nets"
