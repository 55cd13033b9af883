* Empiq I/Q pair: two channels on one bias cell, the Q channel on its own carrier pair

.subckt demod_iq V1P V1N CARP_I CARN_I CPOL_I CARP_Q CARN_Q CPOL_Q IREF PD VCM VCARCM DEMOD_I DEMOD_Q
+ FLAG_RAW_I FLAG_RAW_Q VDD VSS
xbias IREF PD VCM VC VC1 VC2 VCARCM VTH IB_OTRA_I IB_ADDER_I IB_COMP_I IB_OTRA_Q IB_ADDER_Q IB_COMP_Q
+ VDD VSS bias
xi V1P V1N CARP_I CARN_I CPOL_I PD VCM VC1 VC2 VTH IB_OTRA_I IB_ADDER_I IB_COMP_I DEMOD_I FLAG_RAW_I VDD VSS channel
xq V1P V1N CARP_Q CARN_Q CPOL_Q PD VCM VC1 VC2 VTH IB_OTRA_Q IB_ADDER_Q IB_COMP_Q DEMOD_Q FLAG_RAW_Q VDD VSS channel

* WIRE LOADS
* The pair's bias lines take twice the single macro's extracted loads, for lines that reach
* both channels; the drawn pair's own extraction is held only to its bandwidth rows.
xwires_i IREF PD VCM VC1 VC2 VCARCM VTH IB_OTRA_I IB_ADDER_I IB_COMP_I VSS demod_wire_loads
xwires_q IREF PD VCM VC1 VC2 VCARCM VTH IB_OTRA_Q IB_ADDER_Q IB_COMP_Q VSS demod_wire_loads
.ends demod_iq
