* Wake-up sequencer as its RTL in Icarus, for the system testbench
* The including deck defines the model sequencer_rtl (d_cosim), because the
* compiled RTL's path depends on the run folder.

.subckt wake_sequencer clk pd flag_raw flag VDD VSS
ainputs [clk pd flag_raw] [clk_d pd_d flag_raw_d] sequencer_inputs
artl [clk_d pd_d flag_raw_d] [flag_d] sequencer_rtl
aoutput [flag_d] [flag] sequencer_output

* The bridges switch at mid-supply with the 100 ps delay of a small gate, not
* the XSPICE default of 1 ns.
.model sequencer_inputs adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=100p fall_delay=100p)
.model sequencer_output dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.ends wake_sequencer
