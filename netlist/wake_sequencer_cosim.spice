* Wake-up sequencer as a Verilog view in Icarus, for the system testbenches
* The including deck defines the model sequencer_view (d_cosim), because the
* compiled view's path depends on the run folder. Either view fits: the RTL, or
* the synthesised netlist on the kit's cell models.

.subckt wake_sequencer clk pd flag_raw cpol flag polarity VDD VSS
ainputs [clk pd flag_raw cpol] [clk_d pd_d flag_raw_d cpol_d] sequencer_inputs
asequencer [clk_d pd_d flag_raw_d cpol_d] [flag_d polarity_d] sequencer_view
aoutputs [flag_d polarity_d] [flag polarity] sequencer_output

* The bridges switch at mid-supply with the 100 ps delay of a small gate, not
* the XSPICE default of 1 ns. The input bridge has one threshold: between two it
* gives an unknown, and a clock edge that a time point lands in then makes two
* rising edges (0 to x, x to 1), so the mask counted short.
.model sequencer_inputs adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)
.model sequencer_output dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.ends wake_sequencer
