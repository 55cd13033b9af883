* Empiq macro: analog path and wake-up sequencer behind kit standard cells

.subckt empiq V1P V1N CARP CARN CPOL IREF PD CLK VCM VCARCM DEMOD FLAG VDD VSS
xdemod V1P V1N CARP CARN polarity_digital IREF PD VCM VCARCM DEMOD FLAG_RAW VDD VSS demod

* BOUNDARY CELLS
xflag_raw_buffer FLAG_RAW VSS VSS VDD VDD flag_raw_digital sky130_fd_sc_hd__buf_2
xsequencer CLK PD flag_raw_digital CPOL flag_digital polarity_digital VDD VSS wake_sequencer
xflag_buffer flag_digital VSS VSS VDD VDD FLAG sky130_fd_sc_hd__buf_4

* WIRE LOADS
* CLK and CPOL feed only the sequencer, which the benches run as a Verilog view, so their
* wires would load nothing but the bench's sources; left out, because a 2 ps RC at the
* clock bridge's input costs a quarter of a system run.
xwires flag_raw_digital flag_digital FLAG VSS empiq_wire_loads
.ends empiq
