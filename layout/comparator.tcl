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

# These vias replace the shared ones and record their places, so that each track can end at its last via.
proc v1 {cx cy} {
    global hits
    lappend hits([format %.3f $cy]) $cx
    box [expr {$cx - 0.13}]um [expr {$cy - 0.13}]um [expr {$cx + 0.13}]um [expr {$cy + 0.13}]um
    sky130::via1_draw
}

proc v2 {cx cy} {
    global hits
    lappend hits([format %.3f $cy]) $cx
    box [expr {$cx - 0.14}]um [expr {$cy - 0.14}]um [expr {$cx + 0.14}]um [expr {$cy + 0.14}]um
    sky130::via2_draw
}

# Generates a kit cell far from the layout and returns its size. Two equal cells generated on
# the same spot would be refused, so each one gets its own spot until it is moved.
set spare 0
proc make {name type args} {
    global spare
    set spare [expr {$spare + 100}]
    box ${spare}um -3000um ${spare}um -3000um
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set b [box values]
    select clear
    return [list [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}] [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]]
}

proc place {name x y} {
    select cell $name
    set b [box values]
    move e [expr {round($x * 200) - ([lindex $b 0] + [lindex $b 2]) / 2}]i
    move n [expr {round($y * 200) - ([lindex $b 1] + [lindex $b 3]) / 2}]i
    select clear
}

# Tracks are drawn at the end, from their net's spine to their last via.
set tracks {}
proc track {net layer y} {
    global tracks
    lappend tracks [list $net $layer $y]
}

# A cell left by an earlier run would be painted over, so start from an empty one
foreach old [glob -nocomplain *.mag] { file delete $old }
load comparator

# Centre of the met1 column beside a small unit, clear of its strip
proc side_offset {l} {
    return [expr {max(0.8, $l / 2.0 + 0.6)}]
}

# ROWS
# A unit is {name type fingers width length strip-nets gate}. Gate tracks sit above the row at a
# 0.5 um pitch, source and drain tracks over the strips, and the tap below. A net named - leaves
# its track free. A unit with one short finger brings its strips out sideways on met1.
proc row {units gate_nets sd_nets tap y_top} {
    global hits widest
    set gap 0.5
    set sizes {}
    set total [expr {-$gap}]
    set height 0
    foreach unit $units {
        lassign $unit name type nf w l
        lassign [make $name sky130_fd_pr__$type w $w l $l nf $nf topc 1 botc 1 guard 0] bw bh
        if {$nf == 1 && $w <= 2} { set bw [expr {max($bw, 2 * [side_offset $l] + 0.8)}] }
        lappend sizes $bw
        set total [expr {$total + $bw + $gap}]
        set height [expr {max($height, $bh)}]
    }

    set yc [expr {$y_top - [llength $gate_nets] * 0.5 - 0.3 - $height / 2.0}]
    set i -1
    foreach net $gate_nets {
        incr i
        if {$net eq "-"} continue
        set gy($net) [expr {$y_top - 0.25 - $i * 0.5}]
        track $net metal2 $gy($net)
    }
    set ns [llength $sd_nets]
    set i -1
    foreach net $sd_nets {
        incr i
        if {$net eq "-"} continue
        set sy($net) [expr {$yc + (($ns - 1) / 2.0 - $i) * 0.5}]
        track $net metal2 $sy($net)
    }
    set ty [expr {$yc - $height / 2.0 - 0.6}]
    lassign $tap tap_net tap_kind
    if {$tap_kind eq "n"} {
        ntap [expr {-$total / 2.0}] [expr {$total / 2.0}] $ty
    } else {
        ptap [expr {-$total / 2.0}] [expr {$total / 2.0}] $ty
    }
    track $tap_net metal1 $ty
    lappend hits([format %.3f $ty]) [expr {-$total / 2.0}] [expr {$total / 2.0}]
    set widest [expr {max($widest, $total)}]

    set x [expr {-$total / 2.0}]
    foreach unit $units bw $sizes {
        lassign $unit name type nf w l strips gate
        set cx [expr {$x + $bw / 2.0}]
        set x [expr {$x + $bw + $gap}]
        place $name $cx $yc
        set pitch [expr {$l + 0.29}]
        if {[string match p* $type]} {
            set plo 0.205
            set phi 0.435
        } else {
            set plo 0.16
            set phi 0.39
        }

        # source and drain
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $strips $k]
            set xs [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            if {$nf == 1 && $w <= 2} {
                set dir [expr {$k == 0 ? -1 : 1}]
                set col [expr {$cx + $dir * [side_offset $l]}]
                r metal1 [expr {$cx + $dir * ($l / 2.0 + 0.03)}] [expr {$yc - 0.15}] [expr {$col + $dir * 0.15}] [expr {$yc + 0.15}]
                if {$net eq $tap_net} {
                    r metal1 [expr {$col - 0.15}] $yc [expr {$col + 0.15}] $ty
                } else {
                    set y $sy($net)
                    set edge [expr {$y > $yc ? $y + 0.13 : $y - 0.13}]
                    r metal1 [expr {$col - 0.15}] $yc [expr {$col + 0.15}] $edge
                    v1 $col $y
                }
            } else {
                v1 $xs $sy($net)
            }
        }

        # gate
        set half [expr {max($nf * $pitch / 2.0 - 0.165, 0.145)}]
        set pad [expr {$yc + $w / 2.0 + $plo}]
        r metal1 [expr {$cx - $half}] $pad [expr {$cx + $half}] [expr {$yc + $w / 2.0 + $phi}]
        r metal1 [expr {$cx - 0.15}] $pad [expr {$cx + 0.15}] [expr {$gy($gate) + 0.13}]
        v1 $cx $gy($gate)
        if {$l < 0.5} {
            # The generator's pads on a short gate are under the met1 minimum area
            r metal1 [expr {$cx - 0.145}] [expr {$yc - $w / 2.0 - $phi - 0.08}] [expr {$cx + 0.145}] [expr {$yc - $w / 2.0 - $plo}]
        }
    }
    return [expr {$ty - 0.5}]
}

proc u {name type nf w l strips gate} {
    return [list $name $type $nf $w $l $strips $gate]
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
set y [row $units {STAGE2 PD LEFT IBIAS RIGHT PDB} {OUT STAGE2 PDB LEFT VDD RIGHT IBIAS MIRROR VBN} {VDD n} $y]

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
set y [row $units {LEFT VDD RIGHT} {LEFT VDD RIGHT} {VDD n} $y]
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
set y [row $units {INP VSS INN} {LEFT - TAIL VSS RIGHT} {VSS p} $y]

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
set y [row $units {VBN PD MIRROR STAGE2} {TAIL VBN VSS MIRROR STAGE2 OUT PDB} {VSS p} $y]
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
set ends {}
set top 0
foreach item $tracks {
    set top [expr {max($top, [lindex $item 2])}]
}
set y_via [expr {$top + 0.7}]
set y_edge [expr {$y_via + 2.2}]
foreach names [list $left $right] x0 [list $x_left $x_right] dir {-1 1} {
    set i -1
    foreach net $names {
        incr i
        if {$net eq "-"} continue
        set x [expr {$x0 + $dir * $i * 0.8}]
        set spine($net) $x
        set ys {}
        foreach item $tracks {
            lassign $item name layer y
            if {$name ne $net} continue
            lappend ys $y
            set key [format %.3f $y]
            set xs [concat $hits($key) $x]
            if {[dict exists $ends $key]} { set xs [concat $xs [dict get $ends $key]] }
            dict set ends $key $xs
            if {$layer eq "metal1"} { v1 $x $y }
            v2 $x $y
        }
        if {$net in $pads} {
            lappend ys $y_via
            v2 $x $y_via
        }
        set ys [lsort -real $ys]
        r metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    }
}

foreach item $tracks {
    lassign $item net layer y
    set key [format %.3f $y]
    set xs $hits($key)
    if {[dict exists $ends $key]} { set xs [dict get $ends $key] }
    set xs [lsort -real $xs]
    r $layer [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.15}]
}

# WELLS
set x_min [expr {$x_left - ([llength $left] - 1) * 0.8 - 0.6}]
set x_max [expr {$x_right + ([llength $right] - 1) * 0.8 + 0.6}]
r nwell [expr {$x_min - 0.5}] $y_nwell [expr {$x_max + 0.5}] $y_nwell_low

# PORTS
# Every signal and VDD comes up on met2 from its spine to a pad on the top edge. The pad is
# 0.8 um high and its spine ends 1.2 um below it, so a via stack landing on the pad is clear of met3.
foreach {name width stem} {INP 0.6 0.3 INN 0.6 0.3 OUT 0.6 0.3 IBIAS 0.6 0.3 PD 0.6 0.3 VDD 2.0 1.0} {
    set x $spine($name)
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
