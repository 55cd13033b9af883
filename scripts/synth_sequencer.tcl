yosys -import
set lib $::env(LIB)

read_liberty -lib $lib
read_slang rtl/wake_sequencer.sv --top wake_sequencer
hierarchy -check -top wake_sequencer
synth -top wake_sequencer -flatten
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow*
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
tee -o build/rtl/wake_sequencer_stat.txt stat -liberty $lib
write_verilog -noattr -noexpr build/rtl/wake_sequencer_netlist.v
