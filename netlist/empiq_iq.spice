* Empiq I/Q pair: two channels on one bias cell, the Q channel on its own carrier pair

.subckt demod_iq V1P V1N CARP_I CARN_I CPOL_I CARP_Q CARN_Q CPOL_Q IREF PD VCM VCARCM DEMOD_I DEMOD_Q
+ FLAG_RAW_I FLAG_RAW_Q VDD VSS
xbias IREF PD VCM VC VC1 VC2 VCARCM VTH IB_OTRA_I IB_ADDER_I IB_COMP_I IB_OTRA_Q IB_ADDER_Q IB_COMP_Q
+ VDD VSS bias
xi V1P V1N CARP_I CARN_I CPOL_I PD VCM VC1 VC2 VTH IB_OTRA_I IB_ADDER_I IB_COMP_I DEMOD_I FLAG_RAW_I VDD VSS channel
xq V1P V1N CARP_Q CARN_Q CPOL_Q PD VCM VC1 VC2 VTH IB_OTRA_Q IB_ADDER_Q IB_COMP_Q DEMOD_Q FLAG_RAW_Q VDD VSS channel

* BIAS LINE WIRE LOADS
* Twice the single channel's estimates, for runs that reach both channels
cw_vc1 VC1 VSS 40f
cw_vc2 VC2 VSS 40f
cw_vcm VCM VSS 80f
cw_vth VTH VSS 60f
.ends demod_iq
