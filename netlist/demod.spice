* Empiq analog path: bias, carrier adder, multiplier core, OTRA, low-pass and comparator

.subckt demod V1P V1N CARP CARN CPOL IREF PD VCM VCARCM DEMOD FLAG_RAW VDD VSS
* The bias cell's sinks for a second channel are unused here, so they sit at VSS and carry no current.
xbias IREF PD VCM VC VC1 VC2 VCARCM VTH IB_OTRA IB_ADDER IB_COMP VSS VSS VSS VDD VSS bias
xchannel V1P V1N CARP CARN CPOL PD VCM VC1 VC2 VTH IB_OTRA IB_ADDER IB_COMP DEMOD FLAG_RAW VDD VSS channel

* WIRE LOADS
* Defined by the benches' include netlist/wire_loads.spice, from the macro's extraction;
* the macro's LVS netlist leaves these lines out.
xwires IREF PD VCM VC1 VC2 VCARCM VTH IB_OTRA IB_ADDER IB_COMP VSS demod_wire_loads
.ends demod

* One channel on the bias lines: carrier switch, adder, core, OTRA, low-pass and comparator
.subckt channel V1P V1N CARP CARN CPOL PD VCM VC1 VC2 VTH IB_OTRA IB_ADDER IB_COMP DEMOD FLAG_RAW VDD VSS

* POLARITY
* CPOL is a logic level from the sequencer, so kit inverters drive the switch's gates.
xpolarity_n CPOL VSS VSS VDD VDD CPOL_N sky130_fd_sc_hd__inv_1
xpolarity_p CPOL_N VSS VSS VDD VDD CPOL_P sky130_fd_sc_hd__inv_1
xswitch CARP CARN CPOL_N CPOL_P CARP_SW CARN_SW VSS carrier_switch

xadder CARP_SW CARN_SW GP GN IB_ADDER PD VDD VSS adder
xcore V1P V1N GP GN VC1 VC2 INP INN VO VCM VDD VSS core
xotra INP INN VO VCM IB_OTRA PD VDD VSS otra
xlpf VO DEMOD VSS lpf
xcomp DEMOD VTH FLAG_RAW IB_COMP PD VDD VSS comparator

* WIRE LOADS
xwires V1P V1N CARP CARN CPOL CPOL_N CPOL_P CARP_SW CARN_SW GP GN INP INN VO DEMOD FLAG_RAW VSS channel_wire_loads
.ends channel
