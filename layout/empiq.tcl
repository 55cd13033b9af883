# Empiq macro top: the leaf cells, the boundary cells and the routed sequencer in two rows about
# one routing channel, with the supplies as a ring. Run from build/layout/empiq with the kit's
# magicrc; reads the drawn cells and their pin files from build/layout, writes ../empiq.gds.

set top empiq
set parts {wake_sequencer bias lpf comparator carrier_switch adder core otra}

# CHANNEL TRACKS
# Bottom to top. The carrier lines sit low, next to the switch and the adder, and VO and
# DEMOD high, so that the supply and bias lines lie between them.
set tracks {
    CARP CARN CARP_SW CARN_SW CPOL_N CPOL_P GP GN V1P V1N INP INN IB_ADDER IB_OTRA PD
    VCM VC1 VC2 IREF VCARCM VTH IB_COMP CPOL CLK polarity_digital flag_raw_digital
    flag_digital FLAG FLAG_RAW VO DEMOD
}

# ROWS
# {instance cell orientation}, left to right; "boundary" stands for the kit cells below
set bottom_row {xswitch carrier_switch r0 xadder adder r0 xcore core r0 xotra otra r0}
set top_row {xbias bias v xlpf lpf v xcomp comparator v boundary - - xsequencer wake_sequencer r0}
set boundary {
    xpolarity_n sky130_fd_sc_hd__inv_1 {A polarity_digital Y CPOL_N}
    xpolarity_p sky130_fd_sc_hd__inv_1 {A CPOL_N Y CPOL_P}
    xflag_raw_buffer sky130_fd_sc_hd__buf_2 {A FLAG_RAW X flag_raw_digital}
    xflag_buffer sky130_fd_sc_hd__buf_4 {A flag_digital X FLAG}
}

# NETS
# Each instance's pins and the nets they join
set nets(xswitch) {CARP CARP CARN CARN CPOL_N CPOL_N CPOL_P CPOL_P CARP_SW CARP_SW CARN_SW CARN_SW VSS VSS}
set nets(xadder) {CARP CARP_SW CARN CARN_SW GP GP GN GN IBIAS IB_ADDER PD PD VDD VDD VSS VSS}
set nets(xcore) {V1P V1P V1N V1N INP INP INN INN OUT VO GP GP GN GN VC1 VC1 VC2 VC2 VCM VCM VDD VDD VSS VSS}
set nets(xotra) {INP INP INN INN VCM VCM IBIAS IB_OTRA PD PD VDD VDD VSS VSS OUT VO}
set nets(xbias) {
    IREF IREF PD PD VCM VCM VC1 VC1 VC2 VC2 VCARCM VCARCM VTH VTH IB_OTRA IB_OTRA IB_ADDER IB_ADDER
    IB_COMP IB_COMP IB_OTRA_Q VSS IB_ADDER_Q VSS IB_COMP_Q VSS VDD VDD VSS VSS
}
set nets(xlpf) {IN VO OUT DEMOD VSS VSS}
set nets(xcomp) {INP DEMOD INN VTH OUT FLAG_RAW IBIAS IB_COMP PD PD VDD VDD VSS VSS}
set nets(xsequencer) {cpol CPOL polarity polarity_digital pd PD clk CLK flag_raw flag_raw_digital flag flag_digital}

# PINS
# Left and right edges of the channel; the schematic's port order
set left_pins {V1P V1N CARP CARN IREF VCM VCARCM}
set right_pins {CPOL PD CLK DEMOD FLAG}
set ports {V1P V1N CARP CARN CPOL IREF PD CLK VCM VCARCM DEMOD FLAG VDD VSS}

source [file join [file dirname [info script]] macro.tcl]
