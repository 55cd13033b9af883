# Macro top body, sourced by a top script (empiq.tcl, empiq_iq.tcl) after it has set:
#   top, parts, tracks, bottom_row, top_row, boundary, nets(INSTANCE), left_pins, right_pins, ports
# Two rows of cells face one routing channel that holds one horizontal met3 track a net. Every
# pin reaches its track by a vertical met4 stub; a pin inside a cell first climbs a via stack at
# a point chosen below, and leaves the cell on met4, or on met3 where the cell has met4 shields
# (core). Nothing is routed by search: the script only checks that no two stubs come too close.

source [file join [file dirname [info script]] wiring.tcl]

# SIZES
set row_gap 2.0          ;# cell edge to channel
set cell_gap 8.0         ;# between cells in a row
set track_pitch 1.2
set track_width 0.5
set stub_width 0.4
set supply_width 2.0     ;# VDD and VSS tracks
set supply_stub 0.8
set ring_width 3.0
set ring_space 2.0
set ring_margin 4.0      ;# cells to the inner ring

# PIN ACCESS
# For each drawn cell: pin, access x in the cell's own frame ("" for the pad or label point),
# and how it leaves the cell: on metal3 or metal4 from inside, from a pad on the channel side,
# or straight to the VSS ring from a pad on the far side. Pins not listed are channel-side pads.
set access_points {
    core {
        V1P -26.0 metal3  V1N -24.0 metal3  INP -34.0 metal3  INN -32.0 metal3
        OUT -20.0 metal3  GP -18.0 metal3  GN -16.0 metal3  VC1 -14.0 metal3
        VC2 -12.0 metal3  VCM 34.8 metal3  VDD 30.0 metal3  VSS 6.0 metal3
    }
    adder {
        CARP "" metal4  CARN "" metal4  GP -1.0 metal4  GN 1.0 metal4
        IBIAS 3.0 metal4  PD -2.5 metal4  VDD "" metal4  VSS 6.5 metal4
    }
    otra {
        INP -40.0 metal4  INN 40.0 metal4  VCM -38.0 metal4  IBIAS -36.0 metal4
        PD -34.0 metal4  VDD -30.0 metal4  VSS -28.0 metal4  OUT 38.0 metal4
    }
    carrier_switch {VSS "" ring}
    lpf {VSS "" ring}
    comparator {VSS "" ring}
}

# Boundary cells: li pins, each brought sideways on met2 (dir) past its tap cell
set cell_width {sky130_fd_sc_hd__inv_1 1.38 sky130_fd_sc_hd__buf_2 1.84 sky130_fd_sc_hd__buf_4 2.76}
set cell_pins {
    sky130_fd_sc_hd__inv_1 {A 0.485 1.195 -1 Y 0.885 1.9 1}
    sky130_fd_sc_hd__buf_2 {A 0.26 1.17 -1 X 1.19 2.0 1}
    sky130_fd_sc_hd__buf_4 {A 0.28 1.195 -1 X 1.6 1.53 1}
}
set tap_width 0.46
set group_gap 5.0

# CELLS
# A routed sequencer is read first and kept exactly as the flow wrote it, standard cells
# included, because Magic redraws their implants where cells abut and misreads some contacts.
# The boundary cells take the same library, the flow's copy of the kit's cells.
set built [file normalize ..]
foreach cell $parts {
    source $built/$cell.pins.tcl
}
gds readonly true
if {"wake_sequencer" in $parts} {
    gds read $built/wake_sequencer.gds
}
gds noduplicates true
gds read $::env(FLOW_HOME)/platforms/sky130hd/gds/sky130_fd_sc_hd.gds
gds readonly false
gds noduplicates false
foreach cell $parts {
    if {$cell ne "wake_sequencer"} {
        gds read $built/$cell.gds
    }
}

foreach old [glob -nocomplain $top.mag] { file delete $old }
load $top

# CHANNEL TRACKS
set y [expr {1.0 + $supply_width / 2.0}]
set track_y(VSS) $y
set y [expr {$y + $supply_width / 2.0 + 1.0}]
foreach net $tracks {
    set y [expr {$y + $track_pitch}]
    set track_y($net) $y
}
set y [expr {$y + 1.0 + $supply_width / 2.0}]
set track_y(VDD) $y
set channel_top [expr {$y + $supply_width / 2.0 + 1.0}]

# PLACEMENT
# Bottom-row cells hang below the channel with their top edges on one line, top-row cells
# stand on it. Orientation v mirrors a cell top to bottom, so that its pads face the channel.
proc place {instance cell orient left bottom_row} {
    global bbox placed row_gap channel_top
    lassign $bbox($cell) llx lly urx ury
    set height [expr {$ury - $lly}]
    set x [expr {$left - $llx}]
    if {$bottom_row} {
        set bottom [expr {-$row_gap - $height}]
    } else {
        set bottom [expr {$channel_top + $row_gap}]
    }
    if {$orient eq "v"} {
        set y [expr {$bottom + $ury}]
    } else {
        set y [expr {$bottom - $lly}]
    }
    box 0 0 0 0
    if {$orient eq "v"} {
        getcell $cell v child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
    identify $instance
    select clear
    set placed($instance) [list $cell $orient $x $y $bottom_row]
    return [expr {$left + $urx - $llx}]
}

proc at {instance x y} {
    global placed
    lassign $placed($instance) cell orient dx dy
    if {$orient eq "v"} {
        return [list [expr {$x + $dx}] [expr {$dy - $y}]]
    }
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

# Kit cells, each between two tap cells on shared rails, with gaps for the pin jogs
proc place_boundary {left} {
    global boundary placed cell_width tap_width group_gap channel_top row_gap boundary_y
    set boundary_y [expr {$channel_top + $row_gap + 0.24}]
    set x $left
    foreach {instance cell cell_nets} $boundary {
        foreach {part part_cell} [list ${instance}_tap_left sky130_fd_sc_hd__tapvpwrvgnd_1 \
                $instance $cell ${instance}_tap_right sky130_fd_sc_hd__tapvpwrvgnd_1] {
            box 0 0 0 0
            getcell $part_cell child 0 0 parent ${x}um ${boundary_y}um
            identify $part
            select clear
            set placed($part) [list $part_cell r0 $x $boundary_y 0]
            if {$part_cell eq "sky130_fd_sc_hd__tapvpwrvgnd_1"} {
                set x [expr {$x + $tap_width}]
            } else {
                set x [expr {$x + [dict get $cell_width $cell]}]
            }
        }
        set x [expr {$x + $group_gap}]
    }
    set right [expr {$x - $group_gap}]
    r metal1 [expr {$left - 3.0}] [expr {$boundary_y - 0.24}] [expr {$right + 4.5}] [expr {$boundary_y + 0.24}]
    r metal1 [expr {$left - 3.0}] [expr {$boundary_y + 2.48}] [expr {$right + 4.5}] [expr {$boundary_y + 2.96}]
    r nwell [expr {$left - 0.19}] [expr {$boundary_y + 1.305}] [expr {$right + 0.19}] [expr {$boundary_y + 2.91}]
    return $right
}

set left 0.0
foreach {instance cell orient} $bottom_row {
    set left [expr {[place $instance $cell $orient $left 1] + $cell_gap}]
}
set bottom_right [expr {$left - $cell_gap}]

set left 0.0
foreach {instance cell orient} $top_row {
    if {$instance eq "boundary"} {
        set boundary_left [expr {$left + 3.0}]
        set boundary_right [place_boundary $boundary_left]
        set left [expr {$boundary_right + $cell_gap + 4.0}]
    } else {
        set left [expr {[place $instance $cell $orient $left 0] + $cell_gap}]
    }
}
set top_right [expr {$left - $cell_gap}]

# LAYERS AND VIAS
set above {li metal1 metal1 metal2 metal2 metal3 metal3 metal4}

proc via_up {layer x y} {
    switch $layer {
        li {
            box [expr {$x - 0.085}]um [expr {$y - 0.085}]um [expr {$x + 0.085}]um [expr {$y + 0.085}]um
            sky130::mcon_draw
        }
        metal1 { v1 $x $y }
        metal2 {
            # met2 enclosure along the track, since the OTRA's tracks are only 0.5 um apart
            box [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
            paint via2
            box [expr {$x - 0.19}]um [expr {$y - 0.14}]um [expr {$x + 0.19}]um [expr {$y + 0.14}]um
            paint metal2
            r metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
        metal3 { v3 $x $y }
    }
}

# Vias from a layer up to another at one point, with pads that meet the area rules
proc stack {from to x y} {
    global above
    set layer $from
    while {$layer ne $to} {
        via_up $layer $x $y
        set layer [dict get $above $layer]
    }
}

# STUBS
# Every vertical met4 piece is recorded, so that two of different nets never come closer
# than the met4 rules allow.
set stubs {}
proc stub {net x y1 y2 {width 0.4}} {
    global stubs
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    foreach item $stubs {
        lassign $item other ox olo ohi owidth
        if {$other eq $net} continue
        if {$hi < $olo - 0.5 || $lo > $ohi + 0.5} continue
        if {abs($x - $ox) < ($width + $owidth) / 2.0 + 0.4} {
            error "stubs of $net and $other too close at x = $x and $ox"
        }
    }
    lappend stubs [list $net $x $lo $hi $width]
    r metal4 [expr {$x - $width / 2.0}] $lo [expr {$x + $width / 2.0}] $hi
}

set reach {}
proc to_track {net x y {width 0.4}} {
    global reach track_y
    stub $net $x $y $track_y($net) $width
    v3 $x $track_y($net)
    dict lappend reach $net $x
}

# CONNECTIONS
set far_side {}
foreach instance [lsort [array names nets]] {
    lassign $placed($instance) cell orient dx dy bottom_row
    set edge [expr {$bottom_row ? 0.0 : $channel_top}]
    set points {}
    if {[dict exists $access_points $cell]} { set points [dict get $access_points $cell] }
    foreach {port net} $nets($instance) {
        lassign $pins($cell,$port) layer px py
        set width [expr {$net eq "VDD" || $net eq "VSS" ? $supply_stub : $stub_width}]
        set leave pad
        foreach {name x_access how} $points {
            if {$name eq $port} {
                set leave $how
                if {$x_access ne ""} { set px $x_access }
            }
        }
        lassign [at $instance $px $py] x y
        if {$cell eq "wake_sequencer"} {
            # The flow writes its pins on the pin layer alone, so met2 is drawn over each
            # again before it is carried 1.5 um out of the die to the stack.
            set y_pad [expr {$edge + $row_gap - 1.5}]
            r metal2 [expr {$x - 0.07}] [expr {$y_pad + 0.3}] [expr {$x + 0.07}] [expr {$y + 0.243}]
            r metal2 [expr {$x - 0.2}] [expr {$y_pad - 0.3}] [expr {$x + 0.2}] [expr {$y_pad + 0.3}]
            stack metal2 metal4 $x $y_pad
            to_track $net $x $y_pad
        } elseif {$leave eq "ring"} {
            lappend far_side $instance $port $x $y $layer
        } elseif {$leave eq "metal3"} {
            stack $layer metal3 $x $y
            r metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$edge - 1.0}]
            v3 $x [expr {$edge - 1.0}]
            to_track $net $x [expr {$edge - 1.0}] $width
        } else {
            stack $layer metal4 $x $y
            to_track $net $x $y $width
        }
    }
}

foreach {instance cell cell_nets} $boundary {
    lassign $placed($instance) cell orient cell_x cell_y
    set width [dict get $cell_width $cell]
    foreach {port px py dir} [dict get $cell_pins $cell] {
        set net [dict get $cell_nets $port]
        lassign [at $instance $px $py] x y
        stack li metal2 $x $y
        set x_jog [expr {$dir < 0 ? $cell_x - $tap_width - 1.2 : $cell_x + $width + $tap_width + 1.2}]
        r metal2 $x [expr {$y - 0.15}] $x_jog [expr {$y + 0.15}]
        stack metal2 metal4 $x_jog $y
        to_track $net $x_jog $y
    }
}
if {[llength $boundary]} {
    foreach {net rail_y x} [list VSS $boundary_y [expr {$boundary_right + 2.6}] \
            VDD [expr {$boundary_y + 2.72}] [expr {$boundary_right + 3.9}]] {
        stack metal1 metal4 $x $rail_y
        to_track $net $x $rail_y $supply_stub
    }
}

# OUTLINE AND RING
set content_left -0.5
set content_right [expr {max($bottom_right, $top_right)}]
set content_bottom 0.0
set content_top $channel_top
foreach instance [array names placed] {
    lassign $placed($instance) cell orient dx dy bottom_row
    if {![info exists bbox($cell)]} continue
    lassign $bbox($cell) llx lly urx ury
    set height [expr {$ury - $lly}]
    if {$bottom_row} {
        set content_bottom [expr {min($content_bottom, -$row_gap - $height)}]
    } else {
        set content_top [expr {max($content_top, $channel_top + $row_gap + $height)}]
    }
}

# VSS inside, VDD outside; sides on met4, top and bottom on met3, joined by via arrays
proc via3_array {x1 y1 x2 y2} {
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.4} {set x [expr {$x + 0.8}]} {
        for {set y [expr {$y1 + 0.5}]} {$y < $y2 - 0.4} {set y [expr {$y + 0.8}]} {
            v3 $x $y
        }
    }
}

set ring_inner(VSS) [list [expr {$content_left - $ring_margin}] [expr {$content_bottom - $ring_margin}] \
    [expr {$content_right + $ring_margin}] [expr {$content_top + $ring_margin}]]
set step [expr {$ring_width + $ring_space}]
lassign $ring_inner(VSS) a b c d
set ring_inner(VDD) [list [expr {$a - $step}] [expr {$b - $step}] [expr {$c + $step}] [expr {$d + $step}]]
foreach net {VSS VDD} {
    lassign $ring_inner($net) x1 y1 x2 y2
    set w $ring_width
    r metal4 [expr {$x1 - $w}] [expr {$y1 - $w}] $x1 [expr {$y2 + $w}]
    r metal4 $x2 [expr {$y1 - $w}] [expr {$x2 + $w}] [expr {$y2 + $w}]
    r metal3 [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] $y1
    r metal3 [expr {$x1 - $w}] $y2 [expr {$x2 + $w}] [expr {$y2 + $w}]
    foreach {cx cy} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
        set sx [expr {$cx == $x1 ? $x1 - $w : $x2}]
        set sy [expr {$cy == $y1 ? $y1 - $w : $y2}]
        via3_array $sx $sy [expr {$sx + $w}] [expr {$sy + $w}]
    }
    set ring_left($net) [expr {$x1 - $w}]
    set ring_right($net) [expr {$x2 + $w}]
}
set edge_left [expr {$ring_left(VDD) - 1.0}]
set edge_right [expr {$ring_right(VDD) + 1.0}]
set edge_bottom [expr {[lindex $ring_inner(VDD) 1] - $ring_width}]
set edge_top [expr {[lindex $ring_inner(VDD) 3] + $ring_width}]

# VSS pads on the far side of a cell go straight out to the ring on met3
foreach {instance port x y layer} $far_side {
    stack $layer metal3 $x $y
    lassign $ring_inner(VSS) x1 y1 x2 y2
    set ring_y [expr {[lindex $placed($instance) 4] ? $y1 - $ring_width / 2.0 : $y2 + $ring_width / 2.0}]
    r metal3 [expr {$x - 0.4}] $y [expr {$x + 0.4}] $ring_y
}

# Channel supply tracks into their ring sides; VSS goes on to the edge for its pin
foreach net {VSS VDD} {
    set y1 [expr {$track_y($net) - $supply_width / 2.0}]
    set y2 [expr {$track_y($net) + $supply_width / 2.0}]
    set x1 [expr {$net eq "VSS" ? $edge_left : $ring_left($net)}]
    r metal3 $x1 $y1 $ring_right($net) $y2
    via3_array $ring_left($net) $y1 [expr {$ring_left($net) + $ring_width}] $y2
    via3_array [expr {$ring_right($net) - $ring_width}] $y1 $ring_right($net) $y2
}

# Sequencer straps on met5, carried to their ring sides
foreach {net strap_y} [expr {[info exists placed(xsequencer)] ? {VDD 62.56 VDD 35.36 VSS 48.96 VSS 21.76} : {}}] {
    lassign [at xsequencer 62.56 $strap_y] x y
    set x2 $ring_right($net)
    box [expr {$x - 0.1}]um [expr {$y - 0.8}]um ${x2}um [expr {$y + 0.8}]um
    paint metal5
    box [expr {$x2 - $ring_width / 2.0 - 0.59}]um [expr {$y - 0.59}]um [expr {$x2 - $ring_width / 2.0 + 0.59}]um [expr {$y + 0.59}]um
    sky130::via4_draw
}

# SIGNAL TRACKS
foreach net $tracks {
    if {![dict exists $reach $net]} { error "net $net reaches no pin" }
    set xs [lsort -real [dict get $reach $net]]
    set x1 [expr {[lindex $xs 0] - 0.3}]
    set x2 [expr {[lindex $xs end] + 0.3}]
    if {$net in $left_pins} { set x1 $edge_left }
    if {$net in $right_pins} { set x2 $edge_right }
    set y $track_y($net)
    r metal3 $x1 [expr {$y - $track_width / 2.0}] $x2 [expr {$y + $track_width / 2.0}]
}

# PORTS
# In the order of the schematic's ports
foreach net $ports {
    if {$net eq "VDD"} {
        lab VDD metal4 [expr {$ring_left(VDD) + $ring_width / 2.0}] $track_y(VDD)
    } elseif {$net in $right_pins} {
        lab $net metal3 [expr {$edge_right - 0.3}] $track_y($net)
    } else {
        lab $net metal3 [expr {$edge_left + 0.3}] $track_y($net)
    }
}

# OUTPUT
puts "macro size: [format %.2f [expr {$edge_right - $edge_left}]] x [format %.2f [expr {$edge_top - $edge_bottom}]] um"
select top cell
writeall force
gds write ../$top.gds
quit -noprompt
