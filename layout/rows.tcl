# Row-and-spine helpers shared by the otra, bias and comparator scripts, which source wiring.tcl first.
# Coordinates are in um.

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

# Stacks met2 tracks down from y_top at a 0.5 um pitch and returns their y by net.
proc track_stack {nets y_top} {
    set ys [dict create]
    set i -1
    foreach net $nets {
        incr i
        if {$net eq "-"} continue
        dict set ys $net [expr {$y_top - 0.25 - $i * 0.5}]
        track $net metal2 [dict get $ys $net]
    }
    return $ys
}

# Draws a met3 spine for each net of the two side channels, left and right of the rows, pitch um
# apart (a net named - leaves its slot free), with a via onto each of the net's tracks. Nets in
# stubbed get one more via at y_stub, for a met2 stub to a pad. Returns each spine's x by net.
proc spines {left right x_left x_right pitch {stubbed {}} {y_stub 0}} {
    global tracks hits ends
    set ends {}
    set xs_by_net [dict create]
    foreach names [list $left $right] x0 [list $x_left $x_right] dir {-1 1} {
        set i -1
        foreach net $names {
            incr i
            if {$net eq "-"} continue
            set x [expr {$x0 + $dir * $i * $pitch}]
            dict set xs_by_net $net $x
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
            if {$net in $stubbed} {
                lappend ys $y_stub
                v2 $x $y_stub
            }
            set ys [lsort -real $ys]
            r metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
        }
    }
    return $xs_by_net
}

# Draws each track from its first to its last via, spine included.
proc end_tracks {} {
    global tracks hits ends
    foreach item $tracks {
        lassign $item net layer y
        set key [format %.3f $y]
        set xs $hits($key)
        if {[dict exists $ends $key]} { set xs [dict get $ends $key] }
        set xs [lsort -real $xs]
        r $layer [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.15}]
    }
}

# ROWS
# Centre of the met1 column beside a unit with one short finger, from the unit's centre. A script
# whose single fingers are longer redefines it to clear the strip.
proc side_offset {l} {
    return 0.8
}

# A unit is {name type fingers width length strip-nets gate well}. A gate or track net named -
# leaves its track free, to keep a quiet net away from a busy one; a strip net - is left unwired,
# for the inner nodes of a series stack drawn as one multi-finger device. The well is empty,
# {tie NET SIDE} for a guard ring in its own n-well tied to NET on side l or r, or {dnw NET SIDE}
# for an isolated p-well whose ring is the body (its tie's y is left in dnw_tie). Gate tracks sit
# above the row, listed from the top down; source and drain tracks over the strips, listed from
# the bottom up; the tap below. A unit with one short finger brings its strips out sideways on
# met1. The row's device area is left in row_box, for a well drawn around it. Returns the y below
# the row's tap.
proc u {name type nf w l strips gate {well {}}} {
    return [list $name $type $nf $w $l $strips $gate $well]
}

proc row {units gate_nets sd_nets tap y_top {gap 0.5}} {
    global hits widest dnw_tie row_box
    set sizes {}
    set total 0
    set height 0
    foreach unit $units {
        lassign $unit name type nf w l strips gate well
        set args [list w $w l $l nf $nf topc 1 botc 1]
        set kind [lindex $well 0]
        if {$kind eq ""} {
            lappend args guard 0
        } else {
            lappend args guard 1 viag[lindex $well 2] 100
        }
        lassign [make $name sky130_fd_pr__$type {*}$args] bw bh
        if {$nf == 1 && $w <= 2} { set bw [expr {max($bw, 2 * [side_offset $l] + 0.8)}] }
        # The deep n-well reaches 1.9 um past the guard ring, and its n-well ring 0.4 um further
        if {$kind eq "dnw"} {
            set bw [expr {$bw + 4.6}]
            set bh [expr {$bh + 4.6}]
        }
        lappend sizes [list $bw $bh]
        set total [expr {$total + $bw + $gap}]
        set height [expr {max($height, $bh)}]
    }
    set total [expr {$total - $gap}]

    set ng [llength $gate_nets]
    set ns [llength $sd_nets]
    set yc [expr {$y_top - $ng * 0.5 - 0.3 - $height / 2.0}]
    array set gy [track_stack $gate_nets $y_top]
    set i -1
    foreach net $sd_nets {
        incr i
        if {$net eq "-"} continue
        set sy($net) [expr {$yc + ($i - ($ns - 1) / 2.0) * 0.5}]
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
    set row_box [list [expr {-$total / 2.0}] [expr {$ty - 0.2}] [expr {$total / 2.0}] [expr {$yc + $height / 2.0}]]

    set x [expr {-$total / 2.0}]
    foreach unit $units size $sizes {
        lassign $unit name type nf w l strips gate well
        lassign $size bw bh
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
            if {$net eq "-"} continue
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

        # well
        lassign $well kind net side
        if {$kind eq ""} continue
        set ring [expr {$nf / 2.0 * $pitch + 0.57}]
        v1 [expr {$cx + ($side eq "l" ? -$ring : $ring)}] $sy($net)
        if {$kind eq "dnw"} {
            set hx [expr {$bw / 2.0 - 0.4}]
            set hy [expr {$bh / 2.0 - 0.4}]
            r pwell [expr {$cx - $hx + 1.03}] [expr {$yc - $hy + 1.03}] [expr {$cx + $hx - 1.03}] [expr {$yc + $hy - 1.03}]
            box [expr {$cx - $hx}]um [expr {$yc - $hy}]um [expr {$cx + $hx}]um [expr {$yc + $hy}]um
            sky130::deep_nwell_draw
            box [expr {$cx - $hx + 0.6}]um [expr {$yc - $hy - 0.115}]um [expr {$cx + $hx - 0.6}]um [expr {$yc - $hy + 0.055}]um
            sky130::mcon_draw
            set dnw_tie [expr {$yc - $hy - 0.03}]
            lappend hits([format %.3f $dnw_tie]) [expr {$cx - $hx}] [expr {$cx + $hx}]
        }
    }
    return [expr {$ty - 0.5}]
}

# MIM capacitors hang below the resistor band, both plates brought up on met4 to its tracks.
# Each is {name side top bottom}. The top plate is the contact over the body, and the bottom
# plate is reached through the met4 strip on its right edge. The tracks' y are in band, by net.
# Returns the y below the tallest capacitor.
proc capacitors {units y_top {gap 2.0}} {
    global band
    set total [expr {-$gap}]
    foreach unit $units {
        set total [expr {$total + [lindex $unit 1] + 1.86 + $gap}]
    }
    set x [expr {-$total / 2.0}]
    foreach unit $units {
        lassign $unit name s up down
        make $name sky130_fd_pr__cap_mim_m3_1 w $s l $s
        set cx [expr {$x + $s / 2.0 + 0.93}]
        set x [expr {$x + $s + 1.86 + $gap}]
        set cy [expr {$y_top - $s / 2.0 - 0.2}]
        place $name $cx $cy
        set xt [expr {$cx - $s / 2.0 + 1.5}]
        set yt [dict get $band $up]
        r metal4 [expr {$xt - 0.3}] [expr {$cy + $s / 2.0 - 1.0}] [expr {$xt + 0.3}] [expr {$yt + 0.2}]
        v3 $xt $yt
        v2 $xt $yt
        r metal3 [expr {$xt - 0.35}] [expr {$yt - 0.2}] [expr {$xt + 0.35}] [expr {$yt + 0.2}]
        set xb [expr {$cx + $s / 2.0 + 0.67}]
        set yb [dict get $band $down]
        r metal4 [expr {$xb - 0.24}] [expr {$cy + $s / 2.0}] [expr {$xb + 0.24}] [expr {$yb + 0.2}]
        v3 $xb $yb
        v2 $xb $yb
        r metal3 [expr {$xb - 0.35}] [expr {$yb - 0.2}] [expr {$xb + 0.35}] [expr {$yb + 0.2}]
    }
    return [expr {$y_top - [lindex [lsort -real -decreasing [lmap unit $units {lindex $unit 1}]] 0] - 0.4}]
}
