# Bias block: rows of unit devices under met2 tracks, met3 spines in two side channels, pins on the top edge.
# Run from build/layout/bias with the kit's magicrc; writes the .mag files there and bias.gds one level up.

# SIZES
set spine_pitch 1.0      ;# channel slots; pins take every other slot, so pads sit 2 um apart
set pad_w 0.8
set rail_pad_w 2.0       ;# VDD and VSS
set pad_h 1.0
set res_gap 1.4          ;# between res_high_po strips, W = 1
set well_margin 2.0      ;# diffusion to the edge of the deep n-well box

# HELPERS
source [file join [file dirname [info script]] wiring.tcl]
source [file join [file dirname [info script]] rows.tcl]

# A cell left by an earlier run would be painted over, so start from an empty one
foreach old [glob -nocomplain *.mag] { file delete $old }
load bias

# ROWS
# A met1 track over a tap that the caller has drawn from x1 to x2
proc tap_track {net x1 x2 y} {
    global hits
    track $net metal1 $y
    lappend hits([format %.3f $y]) $x1 $x2
}

# RESISTORS
# res_high_po strips, W = 1, side by side with their lower ends level. Each is {name length
# top bottom}. An end net in the track lists gets a met2 track above or below the band; any
# other end net is a link between two neighbouring strips, joined by met1 at that end.
proc resistors {units y_top top_nets bottom_nets} {
    global band widest res_gap
    set total [expr {[llength $units] * (1 + $res_gap) - $res_gap}]
    set widest [expr {max($widest, $total)}]
    set tallest 0
    foreach unit $units {
        set tallest [expr {max($tallest, [lindex $unit 1] + 4.1)}]
    }
    array set top [track_stack $top_nets $y_top]
    set low [expr {$y_top - [llength $top_nets] * 0.5 - 0.4 - $tallest}]
    set i 0
    foreach net $bottom_nets {
        if {$net ne "-"} {
            set bottom($net) [expr {$low - 0.55 - $i * 0.5}]
            dict set band $net $bottom($net)
            track $net metal2 $bottom($net)
        }
        incr i
    }

    set x [expr {-$total / 2.0 + 0.5}]
    set links {}
    foreach unit $units {
        lassign $unit name l up down
        make $name sky130_fd_pr__res_high_po_0p35 w 1.0 l $l wmax 0 guard 0
        set cy [expr {$low + $l / 2.0 + 2.05}]
        place $name $x $cy
        set end [expr {$l / 2.0 + 1.9}]
        if {[info exists top($up)]} {
            r metal1 [expr {$x - 0.15}] [expr {$cy + $end}] [expr {$x + 0.15}] [expr {$top($up) + 0.13}]
            v1 $x $top($up)
        } else {
            dict lappend links "$up [expr {$cy + $end}]" $x
        }
        if {[info exists bottom($down)]} {
            r metal1 [expr {$x - 0.15}] [expr {$cy - $end}] [expr {$x + 0.15}] [expr {$bottom($down) - 0.13}]
            v1 $x $bottom($down)
        } else {
            dict lappend links "$down [expr {$cy - $end}]" $x
        }
        set x [expr {$x + 1 + $res_gap}]
    }
    dict for {key xs} $links {
        set y [lindex $key 1]
        if {[llength $xs] != 2} { error "resistor link [lindex $key 0] has [llength $xs] ends" }
        r metal1 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $xs 1] + 0.3}] [expr {$y + 0.15}]
    }
    return [expr {$low - [llength $bottom_nets] * 0.5 - 0.6}]
}

set widest 0
set band {}
set row_box {}

# PB MIRROR
# pfet_01v8 L = 1 copies of PB in 8 um fingers, the width that divides both 40 and 128, so
# that the copies keep the master's ratio whatever the model does with finger width. The
# master XMPB sits in the middle and the PD switches at the left end.
set y_nwell 0.0
set y -0.5
set units [list \
    [u XMPUPIR pfet_01v8 1 1 0.15 {PIR VDD} PDB] \
    [u XMPUPB pfet_01v8 1 1 0.15 {PB VDD} PDB] \
    [u XMINVP pfet_01v8 1 1 0.15 {PDB VDD} PD] \
    [u XMPG pfet_01v8 5 8 1 {VDD VG VDD VG VDD VG} PB] \
    [u XMPN pfet_01v8 5 8 1 {VDD NC VDD NC VDD NC} PB] \
    [u XMPL_1 pfet_01v8 8 8 1 {VDD VC2 VDD VC2 VDD VC2 VDD VC2 VDD} PB] \
    [u XMPB pfet_01v8 5 8 1 {VDD PBD VDD PBD VDD PBD} PB] \
    [u XMPL_2 pfet_01v8 8 8 1 {VDD VC2 VDD VC2 VDD VC2 VDD VC2 VDD} PB] \
    [u XMPTAIL pfet_01v8 5 8 1 {TAIL VDD TAIL VDD TAIL VDD} PB]]
set y [row $units {PB PDB PD} {VDD PBD VC2 VG NC TAIL PB PDB PIR} {VDD n} $y]
set y_nwell_low [expr {$y + 0.05}]

# OWN-WELL PFETS
# Each in the n-well inside its guard ring: XMFR's body is VC, the input pair's is TAIL.
set y [expr {$y - 1.6}]
set units [list \
    [u XMPIR pfet_01v8 1 4 1 {PIR VDD} PIR {tie VDD l}] \
    [u XMPI pfet_01v8 1 4 1 {VDD VC} PIR {tie VDD r}] \
    [u XMFR pfet_01v8 1 8.5 0.5 {VC VCARREP} VCARREP {tie VC l}] \
    [u XMPINP pfet_01v8 1 20 1 {TAIL MIR} VCARREP {tie TAIL l}] \
    [u XMPINN pfet_01v8 1 20 1 {VCARCM TAIL} VCARCM {tie TAIL r}]]
set y [row $units {PIR VCARREP VCARCM} {PIR VDD VC VCARREP TAIL MIR VCARCM} {VSS p} $y 1.6]

# VCM FOLLOWER
set units [list \
    [u XMPDVG nfet_01v8 1 0.5 0.15 {VG VSS} PD] \
    [u XMVR nfet_01v8 2 15 0.5 {VR VG VR} VG] \
    [u XMVF_1 nfet_01v8 4 15 0.5 {VCM VDD VCM VDD VCM} VG] \
    [u XMVF_2 nfet_01v8 4 15 0.5 {VCM VDD VCM VDD VCM} VG] \
    [u XMSF nfet_01v8 2 15.5 2 {VSS VCM VSS} NC] \
    [u XMCAS nfet_01v8 1 10 1 {NSK VC1} VG] \
    [u XMPDVCM nfet_01v8 1 0.5 0.15 {VCM VSS} PD] \
    [u XMPDVC1 nfet_01v8 1 0.5 0.15 {VC1 VSS} PD]]
set y [row $units {VG NC PD} {VDD VCM VR VG VSS NSK VC1} {VSS p} $y]

# NC MIRROR
# The four-high stacks XMNI1..4 and XMNR1..4 are each one four-finger device whose inner
# strips are the stack nodes.
set units [list \
    [u XMNI nfet_01v8 4 5 2 {PIR - - - VSS} NC] \
    [u XMNO nfet_01v8 1 5 2 {IB_OTRA VSS} NC] \
    [u XMNA nfet_01v8 1 5 2 {IB_ADDER VSS} NC] \
    [u XMNC nfet_01v8 1 5 2 {IB_COMP VSS} NC] \
    [u XMNCD nfet_01v8 1 5 2 {NC VSS} NC] \
    [u XMNOQ nfet_01v8 1 5 2 {VSS IB_OTRA_Q} NC] \
    [u XMNAQ nfet_01v8 1 5 2 {VSS IB_ADDER_Q} NC] \
    [u XMNCQ nfet_01v8 1 5 2 {VSS IB_COMP_Q} NC] \
    [u XMNR nfet_01v8 4 5 2 {VSS - - - VCARREP} NC]]
set y [row $units {NC} {PIR IB_OTRA IB_ADDER IB_COMP NC VSS IB_OTRA_Q IB_ADDER_Q IB_COMP_Q VCARREP} {VSS p} $y]

# VCARCM MIRROR AND NFET SWITCHES
set units [list \
    [u XMINVN nfet_01v8 1 0.5 0.15 {PDB VSS} PD] \
    [u XMPDNG nfet_01v8 1 0.5 0.15 {NG VSS} PD] \
    [u XMPDNC nfet_01v8 1 0.5 0.15 {NC VSS} PD] \
    [u XMNMIR nfet_01v8 1 4 4 {VSS MIR} MIR] \
    [u XMNOUT nfet_01v8 1 4 4 {VCARCM VSS} MIR] \
    [u XMPDREP nfet_01v8 1 0.5 0.15 {VSS VCARREP} PD] \
    [u XMPDMIR nfet_01v8 1 0.5 0.15 {VSS MIR} PD] \
    [u XMPDCAR nfet_01v8 1 0.5 0.15 {VSS VCARCM} PD]]
set y [row $units {MIR PD} {PDB NG NC MIR VSS VCARCM VCARREP} {VSS p} $y]

# LADDER SINK
# XMREF, XMSINK and XMNP as two 10/8 units each in the order D R S P P S R D, so the three
# share one centroid. The dummies are shorted to VSS.
set units [list \
    [u XMSWREF nfet_01v8 1 2 0.15 {IREF NG} PDB] \
    [u XMDS1 nfet_01v8 1 10 8 {VSS VSS} VSS] \
    [u XMREF_1 nfet_01v8 1 10 8 {VSS NG} NG] \
    [u XMSINK_1 nfet_01v8 1 10 8 {VSS NSK} NG] \
    [u XMNP_1 nfet_01v8 1 10 8 {VSS PB} NG] \
    [u XMNP_2 nfet_01v8 1 10 8 {PB VSS} NG] \
    [u XMSINK_2 nfet_01v8 1 10 8 {NSK VSS} NG] \
    [u XMREF_2 nfet_01v8 1 10 8 {NG VSS} NG] \
    [u XMDS2 nfet_01v8 1 10 8 {VSS VSS} VSS]]
set y [row $units {NG VSS PDB} {IREF NG NSK PB VSS} {VSS p} $y]

# TRIODE REPLICA
# XMREP between two dummies in a p-well over a deep n-well, as the core draws its triode
# devices. The p-tap below the row is the body, VCM. The deep n-well ring is tied to VDD
# along its lower side, so its capacitance lands on a driven net.
set y [expr {$y - 3.0}]
set units [list \
    [u XMDR1 nfet_01v8_lvt 1 3.3 6 {VCM VCM} VCM] \
    [u XMREP nfet_01v8_lvt 1 3.3 6 {VCM VC2} VC2] \
    [u XMDR2 nfet_01v8_lvt 1 3.3 6 {VCM VCM} VCM]]
set y [row $units {VC2 VCM} {VCM VC2} {VCM p} $y]
lassign $row_box x1 y1 x2 y2
set x1 [expr {$x1 - $well_margin}]
set y1 [expr {$y1 - $well_margin}]
set x2 [expr {$x2 + $well_margin}]
set y2 [expr {$y2 + $well_margin}]
r pwell [expr {$x1 + 1.03}] [expr {$y1 + 1.03}] [expr {$x2 - 1.03}] [expr {$y2 - 1.03}]
box ${x1}um ${y1}um ${x2}um ${y2}um
sky130::deep_nwell_draw
box [expr {$x1 + 0.6}]um [expr {$y1 - 0.115}]um [expr {$x2 - 0.6}]um [expr {$y1 + 0.055}]um
sky130::mcon_draw
tap_track VDD [expr {$x1 + 0.6}] [expr {$x2 - 0.6}] [expr {$y1 - 0.03}]
set y [expr {$y1 - 1.5}]

# RESISTORS
# XRPB as two halves in series. The VTH string runs as a serpentine of straight strips. The
# ladder is D B1 A1 B2 A2 B3 D, so the A pair and the B triple share a centroid, with
# dummies shorted to VSS at both ends.
set units {
    {XRPB_1 91.8 PB PBM}
    {XRPB_2 91.8 PBD PBM}
    {XRT1 106.47 VC2 T2}
    {XRT2 106.47 T3 T2}
    {XRT3 106.47 T3 T4}
    {XRT4 106.47 T5 T4}
    {XRT5 106.47 T5 T6}
    {XRT6 106.47 T7 T6}
    {XRT7 106.47 T7 T8}
    {XRT8 106.47 T9 T8}
    {XRT9 106.47 T9 T10}
    {XRT10 106.47 T11 T10}
    {XRT11 106.47 T11 VTH}
    {XRT12 106.47 T13 VTH}
    {XRT13 106.47 T13 T14}
    {XRT14 106.47 T15 T14}
    {XRT15 106.47 T15 VCM}
    {XRD1 14.22 VSS VSS}
    {XRB1 14.22 VC RB12}
    {XRA1 14.22 VC2 RA12}
    {XRB2 14.22 RB23 RB12}
    {XRA2 14.22 VC RA12}
    {XRB3 14.22 RB23 VC1}
    {XRD2 14.22 VSS VSS}
    {XRV1 21.92 VR RV12}
    {XRV2 21.92 RV23 RV12}
    {XRV3 21.92 RV23 RV34}
    {XRV4 21.92 RV45 RV34}
    {XRV5 21.92 RV45 RV56}
    {XRV6 21.92 VSS RV56}
}
set y [resistors $units $y {PB PBD VC2 VR VC RB23 VSS} {VTH VCM RB12 RA12 VC1 VSS VG VCARCM}]

# CAPACITORS
capacitors {{XCVG 22 VG VSS} {XCCAR 20 VCARCM VSS}} [expr {$y - 2.0}]

# TRACKS AND SPINES
# Pins take every other slot of a channel, so their pads on the top edge sit 2 um apart.
set left {VDD PB VC2 PBD VC PDB PD PIR IREF NG VTH VR VCM NSK VC1 - VSS}
set right {VCARCM VCARREP IB_OTRA MIR IB_ADDER TAIL IB_COMP NC IB_OTRA_Q VG IB_ADDER_Q - IB_COMP_Q}
set pins {IREF PD VCM VC VC1 VC2 VCARCM VTH IB_OTRA IB_ADDER IB_COMP IB_OTRA_Q IB_ADDER_Q IB_COMP_Q VDD VSS}
set x_left [expr {-$widest / 2.0 - 1.5}]
set x_right [expr {$widest / 2.0 + 1.5}]
set x_min [expr {$x_left - ([llength $left] - 1) * $spine_pitch - 0.6}]
set x_max [expr {$x_right + ([llength $right] - 1) * $spine_pitch + 0.6}]
set y_stub 1.5
set y_pad [expr {$y_stub + 1.5}]
set spine_x [spines $left $right $x_left $x_right $spine_pitch $pins $y_stub]
end_tracks

# WELLS
r nwell [expr {$x_min - 0.5}] $y_nwell [expr {$x_max + 0.5}] $y_nwell_low

# PINS
# A met2 stub runs up from the spine's top via to a pad on the top edge. The spines stop
# 1.3 um below the pads, clear of the top level's via stacks.
foreach net $pins {
    set x [dict get $spine_x $net]
    set half [expr {$net in {VDD VSS} ? $rail_pad_w / 2.0 : $pad_w / 2.0}]
    r metal2 [expr {$x - 0.15}] [expr {$y_stub - 0.15}] [expr {$x + 0.15}] $y_pad
    r metal2 [expr {$x - $half}] $y_pad [expr {$x + $half}] [expr {$y_pad + $pad_h}]
    lab $net metal2 $x [expr {$y_pad + $pad_h / 2.0}]
}

# Labels for the testbench probes, which read these inner nets by name
foreach net {PB VG VCARREP} {
    set x [dict get $spine_x $net]
    set side [expr {$x < 0 ? 0.5 : -0.5}]
    foreach item $tracks {
        lassign $item name layer y
        if {$name eq $net && $layer eq "metal2"} break
    }
    lab $net metal2 [expr {$x + $side}] $y 0
}

# OUTPUT
select top cell
writeall force
gds write ../bias.gds
quit -noprompt
