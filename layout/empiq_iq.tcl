# I/Q pair top: one bias cell and two channels of the same leaf cells, each channel with its own
# polarity inverters, in two rows about one routing channel. Run from build/layout/demod_iq with
# the kit's magicrc; reads the drawn cells and their pin files from build/layout, writes ../demod_iq.gds.

set top demod_iq
set parts {bias lpf comparator carrier_switch adder core otra}

# CHANNEL TRACKS
# Bottom to top: both channels' carrier lines low, VO and DEMOD high
set tracks {
    CARP_I CARN_I CARP_SW_I CARN_SW_I CPOL_N_I CPOL_P_I CARP_Q CARN_Q CARP_SW_Q CARN_SW_Q CPOL_N_Q CPOL_P_Q
    GP_I GN_I GP_Q GN_Q V1P V1N INP_I INN_I INP_Q INN_Q IB_ADDER_I IB_OTRA_I IB_ADDER_Q IB_OTRA_Q
    PD VCM VC1 VC2 IREF VCARCM VTH IB_COMP_I IB_COMP_Q CPOL_I CPOL_Q FLAG_RAW_I FLAG_RAW_Q
    VO_I VO_Q DEMOD_I DEMOD_Q
}

# ROWS
set bottom_row {
    xswitch_i carrier_switch r0 xadder_i adder r0 xcore_i core r0 xotra_i otra r0
    xswitch_q carrier_switch r0 xadder_q adder r0 xcore_q core r0 xotra_q otra r0
}
set top_row {xbias bias v xlpf_i lpf v xcomp_i comparator v xlpf_q lpf v xcomp_q comparator v boundary - -}
set boundary {
    xpolarity_n_i sky130_fd_sc_hd__inv_1 {A CPOL_I Y CPOL_N_I}
    xpolarity_p_i sky130_fd_sc_hd__inv_1 {A CPOL_N_I Y CPOL_P_I}
    xpolarity_n_q sky130_fd_sc_hd__inv_1 {A CPOL_Q Y CPOL_N_Q}
    xpolarity_p_q sky130_fd_sc_hd__inv_1 {A CPOL_N_Q Y CPOL_P_Q}
}

# NETS
set nets(xbias) {
    IREF IREF PD PD VCM VCM VC1 VC1 VC2 VC2 VCARCM VCARCM VTH VTH IB_OTRA IB_OTRA_I IB_ADDER IB_ADDER_I
    IB_COMP IB_COMP_I IB_OTRA_Q IB_OTRA_Q IB_ADDER_Q IB_ADDER_Q IB_COMP_Q IB_COMP_Q VDD VDD VSS VSS
}
foreach c {i q} {
    set C [string toupper $c]
    set nets(xswitch_$c) [list CARP CARP_$C CARN CARN_$C CPOL_N CPOL_N_$C CPOL_P CPOL_P_$C \
        CARP_SW CARP_SW_$C CARN_SW CARN_SW_$C VSS VSS]
    set nets(xadder_$c) [list CARP CARP_SW_$C CARN CARN_SW_$C GP GP_$C GN GN_$C IBIAS IB_ADDER_$C PD PD \
        VDD VDD VSS VSS]
    set nets(xcore_$c) [list V1P V1P V1N V1N INP INP_$C INN INN_$C OUT VO_$C GP GP_$C GN GN_$C VC1 VC1 \
        VC2 VC2 VCM VCM VDD VDD VSS VSS]
    set nets(xotra_$c) [list INP INP_$C INN INN_$C VCM VCM IBIAS IB_OTRA_$C PD PD VDD VDD VSS VSS OUT VO_$C]
    set nets(xlpf_$c) [list IN VO_$C OUT DEMOD_$C VSS VSS]
    set nets(xcomp_$c) [list INP DEMOD_$C INN VTH OUT FLAG_RAW_$C IBIAS IB_COMP_$C PD PD VDD VDD VSS VSS]
}

# PINS
set left_pins {V1P V1N CARP_I CARN_I CARP_Q CARN_Q IREF VCM VCARCM}
set right_pins {CPOL_I CPOL_Q PD DEMOD_I DEMOD_Q FLAG_RAW_I FLAG_RAW_Q}
set ports {
    V1P V1N CARP_I CARN_I CPOL_I CARP_Q CARN_Q CPOL_Q IREF PD VCM VCARCM DEMOD_I DEMOD_Q
    FLAG_RAW_I FLAG_RAW_Q VDD VSS
}

source [file join [file dirname [info script]] macro.tcl]
