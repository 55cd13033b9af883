# Comparator: four rows of unit devices under met2 tracks, joined by met3 spines in two side channels.
# Run from build/layout/comparator with the kit's magicrc; writes the .mag files there and comparator.gds one level up.

# SIZES
set pair_w 16            ;# MN2, MN3, each as two units
set diode_w 16           ;# MP2, MP3, each as two units
set cross_w 23           ;# MP4, MP5, each as two units
set copy_w 16            ;# MP8, MP9, two fingers
set reference_w 10       ;# MP0, two fingers
set first_l 2            ;# and MP1, MN4, MN5
set narrow_w 1           ;# MP1, MN4, MN5
set bias_w 4             ;# MN0
set tail_w 8             ;# MN1
set tail_l 4             ;# MN0, MN1
set inverter_pw 1        ;# MP10, MP11
set inverter_nw 0.5      ;# MN6, MN7
set switch_pw 0.5        ;# MP6, MP7, MP12, MP13
set switch_nw 0.5        ;# MN8, MN9
set switch_l 0.15        ;# and the inverters

# HELPERS
source [file join [file dirname [info script]] wiring.tcl]
source [file join [file dirname [info script]] rows.tcl]

# A cell left by an earlier run would be painted over, so start from an empty one
foreach old [glob -nocomplain *.mag] { file delete $old }
load comparator

# ROWS
# Each row's source and drain tracks are listed from the bottom up (rows.tcl).
# The single fingers here are up to 2 um long, so their met1 columns stand clear of the strip.
proc side_offset {l} {
    return [expr {max(0.8, $l / 2.0 + 0.6)}]
}

set widest 0

# REFERENCE, COPIES AND SWITCHES
set y 0
set y_nwell [expr {$y + 0.3}]
set units [list \
    [u XMP12 pfet_01v8 1 $switch_pw $switch_l {VDD IBIAS} PDB] \
    [u XMP0 pfet_01v8 2 [expr {$reference_w / 2.0}] $first_l {VDD IBIAS VDD} IBIAS] \
    [u XMP1 pfet_01v8 1 $narrow_w $first_l {VDD VBN} IBIAS] \
    [u XMP6 pfet_01v8 1 $switch_pw $switch_l {VDD LEFT} PDB] \
    [u XMP8 pfet_01v8_lvt 2 [expr {$copy_w / 2.0}] $first_l {VDD MIRROR VDD} LEFT] \
    [u XMP9 pfet_01v8_lvt 2 [expr {$copy_w / 2.0}] $first_l {VDD STAGE2 VDD} RIGHT] \
    [u XMP7 pfet_01v8 1 $switch_pw $switch_l {RIGHT VDD} PDB] \
    [u XMP13 pfet_01v8 1 $switch_pw $switch_l {STAGE2 VDD} PDB] \
    [u XMP10 pfet_01v8_hvt 1 $inverter_pw $switch_l {OUT VDD} STAGE2] \
    [u XMP11 pfet_01v8_hvt 1 $inverter_pw $switch_l {PDB VDD} PD]]
set y [row $units {STAGE2 PD LEFT IBIAS RIGHT PDB} {VBN MIRROR IBIAS RIGHT VDD LEFT PDB STAGE2 OUT} {VDD n} $y]

# FIRST-STAGE LOADS
# Diodes MP2, MP3 and cross pair MP4, MP5 in two units each, nested about the centre so that
# all four share one centroid, with a dummy at each end.
set diode_unit [expr {$diode_w / 2.0}]
set cross_unit [expr {$cross_w / 2.0}]
set units [list [u XDP1 pfet_01v8_lvt 1 $diode_unit $first_l {VDD VDD} VDD]]
foreach {name width drain gate} [list XMP2 $diode_unit LEFT LEFT  XMP3 $diode_unit RIGHT RIGHT \
        XMP4 $cross_unit LEFT RIGHT  XMP5 $cross_unit RIGHT LEFT] {
    lappend units [u ${name}_1 pfet_01v8_lvt 1 $width $first_l [list VDD $drain] $gate]
}
foreach {name width drain gate} [list XMP5 $cross_unit RIGHT LEFT  XMP4 $cross_unit LEFT RIGHT \
        XMP3 $diode_unit RIGHT RIGHT  XMP2 $diode_unit LEFT LEFT] {
    lappend units [u ${name}_2 pfet_01v8_lvt 1 $width $first_l [list $drain VDD] $gate]
}
lappend units [u XDP2 pfet_01v8_lvt 1 $diode_unit $first_l {VDD VDD} VDD]
set y [row $units {LEFT VDD RIGHT} {RIGHT VDD LEFT} {VDD n} $y]
set y_nwell_low [expr {$y + 0.05}]

# INPUT PAIR
# ABBA with a dummy at each end, the two halves mirror images of each other.
set y [expr {$y - 1.6}]
set pair_unit [expr {$pair_w / 2.0}]
set units [list \
    [u XDN1 nfet_01v8_lvt 1 $pair_unit $first_l {VSS VSS} VSS] \
    [u XMN2_1 nfet_01v8_lvt 1 $pair_unit $first_l {LEFT TAIL} INP] \
    [u XMN3_1 nfet_01v8_lvt 1 $pair_unit $first_l {RIGHT TAIL} INN] \
    [u XMN3_2 nfet_01v8_lvt 1 $pair_unit $first_l {TAIL RIGHT} INN] \
    [u XMN2_2 nfet_01v8_lvt 1 $pair_unit $first_l {TAIL LEFT} INP] \
    [u XDN2 nfet_01v8_lvt 1 $pair_unit $first_l {VSS VSS} VSS]]
set y [row $units {INP VSS INN} {RIGHT VSS TAIL - LEFT} {VSS p} $y]

# TAIL, MIRROR AND SWITCHES
set units [list \
    [u XMN8 nfet_01v8 1 $switch_nw $switch_l {VBN VSS} PD] \
    [u XMN0 nfet_01v8 1 $bias_w $tail_l {VBN VSS} VBN] \
    [u XMN1 nfet_01v8 1 $tail_w $tail_l {VSS TAIL} VBN] \
    [u XMN9 nfet_01v8 1 $switch_nw $switch_l {MIRROR VSS} PD] \
    [u XMN4 nfet_01v8 1 $narrow_w $first_l {MIRROR VSS} MIRROR] \
    [u XMN5 nfet_01v8 1 $narrow_w $first_l {VSS STAGE2} MIRROR] \
    [u XMN6 nfet_01v8 1 $inverter_nw $switch_l {VSS OUT} STAGE2] \
    [u XMN7 nfet_01v8 1 $inverter_nw $switch_l {VSS PDB} PD]]
set y [row $units {VBN PD MIRROR STAGE2} {PDB OUT STAGE2 MIRROR VSS VBN TAIL} {VSS p} $y]
set y_vss [expr {$y + 0.5}]

# TRACKS AND SPINES
# Spines run on met3 in a channel at each side, LEFT and INP on the left and RIGHT and INN on
# the right at mirrored places. Port spines sit three places apart, so that their pads on the
# top edge are 2.4 um apart.
set left {INP LEFT TAIL IBIAS PDB - PD VSS}
set right {INN RIGHT VBN OUT MIRROR STAGE2 VDD}
set x_left [expr {-$widest / 2.0 - 1.5}]
set x_right [expr {$widest / 2.0 + 1.5}]
set pads {INP INN OUT IBIAS PD VDD}
set top 0
foreach item $tracks {
    set top [expr {max($top, [lindex $item 2])}]
}
set y_via [expr {$top + 0.7}]
set y_edge [expr {$y_via + 2.2}]
set spine [spines $left $right $x_left $x_right 0.8 $pads $y_via]
end_tracks

# WELLS
set x_min [expr {$x_left - ([llength $left] - 1) * 0.8 - 0.6}]
set x_max [expr {$x_right + ([llength $right] - 1) * 0.8 + 0.6}]
r nwell [expr {$x_min - 0.5}] $y_nwell [expr {$x_max + 0.5}] $y_nwell_low

# PORTS
# Every signal and VDD comes up on met2 from its spine to a pad on the top edge. The pad is
# 0.8 um high and its spine ends 1.2 um below it, so a via stack landing on the pad is clear of met3.
foreach {name width stem} {INP 0.6 0.3 INN 0.6 0.3 OUT 0.6 0.3 IBIAS 0.6 0.3 PD 0.6 0.3 VDD 2.0 1.0} {
    set x [dict get $spine $name]
    r metal2 [expr {$x - $stem / 2.0}] [expr {$y_via - 0.2}] [expr {$x + $stem / 2.0}] $y_edge
    r metal2 [expr {$x - $width / 2.0}] [expr {$y_edge - 0.8}] [expr {$x + $width / 2.0}] $y_edge
    lab $name metal2 $x [expr {$y_edge - 0.4}]
}
r metal2 -1.5 [expr {$y_vss - 0.5}] 1.5 [expr {$y_vss + 0.3}]
foreach x {-1.0 1.0} {
    v1 $x $y_vss
}
lab VSS metal2 0 [expr {$y_vss - 0.2}]

# OUTPUT
select top cell
writeall force
gds write ../comparator.gds
quit -noprompt
