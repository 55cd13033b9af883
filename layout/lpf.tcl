# Low-pass: a serpentine of sixteen res_high_po segments beside an array of MIM plates.
# Run from build/layout/lpf with the kit's magicrc; writes the .mag files there and lpf.gds one level up.

# SIZES
set res_w 0.69           ;# XR1 to XR16
set res_l 208
set segments 16
set res_gap 1.4
set cap_side 30          ;# XC1 to XC11
set cap_gap 2.0
set cap_rows 7           ;# the top row and the last unit are dummies
set cap_columns 2
set pad_w 0.6
set pad_h 1.0

# HELPERS
source [file join [file dirname [info script]] wiring.tcl]

proc vtap {x y1 y2} {
    box [expr {$x - 0.135}]um ${y1}um [expr {$x + 0.135}]um ${y2}um
    sky130::subconn_draw
    sky130::mcon_draw
}

proc pad {name x} {
    global pad_w pad_h y_top
    r metal2 [expr {$x - $pad_w / 2.0}] [expr {$y_top - $pad_h}] [expr {$x + $pad_w / 2.0}] $y_top
    lab $name metal2 $x [expr {$y_top - 0.25}]
}

# A cell left by an earlier run would be painted over, so start from an empty one
foreach old [glob -nocomplain *.mag] { file delete $old }
load lpf

# RESISTORS
# XR1 on the left, from IN at its top end, to XR16 on the right, ending in OUT at its top end.
# The joints alternate bottom and top. The 0p35 generator with wmax 0 draws any width, and
# Magic names the segments res_high_po_0p69, which the kit's models map onto res_high_po W=0.69.
set res_pitch [expr {$res_w + $res_gap}]
set end_lo [expr {$res_l / 2.0}]            ;# end pads reach from here to end_lo + 2.05
set res_half [expr {$res_l / 2.0 + 2.28}]   ;# implant edge
for {set k 0} {$k < $segments} {incr k} {
    device XR[expr {$k + 1}] sky130_fd_pr__res_high_po_0p35 [expr {$k * $res_pitch}] 0 \
        w $res_w l $res_l wmax 0 guard 0
}
set pad_half [expr {$res_w / 2.0 - 0.05}]
for {set k 0} {$k < $segments - 1} {incr k} {
    set dir [expr {$k % 2 ? 1 : -1}]
    set x1 [expr {$k * $res_pitch - $pad_half}]
    set x2 [expr {($k + 1) * $res_pitch + $pad_half}]
    r metal1 $x1 [expr {$dir * ($end_lo + 1.0)}] $x2 [expr {$dir * ($end_lo + 2.0)}]
}
set x_in 0
set x_out [expr {($segments - 1) * $res_pitch}]

# SUBSTRATE RING
# Open at the corners, so that the contact arrays of two sides never overlap.
set ring_left [expr {-$res_w / 2.0 - 2.0}]
set ring_right [expr {$x_out + $res_w / 2.0 + 2.0}]
set ring_y [expr {$res_half + 2.0}]
ptap [expr {$ring_left + 0.5}] [expr {$ring_right - 0.5}] $ring_y
ptap [expr {$ring_left + 0.5}] [expr {$ring_right - 0.5}] -$ring_y
vtap $ring_left [expr {-$ring_y + 0.6}] [expr {$ring_y - 0.6}]
vtap $ring_right [expr {-$ring_y + 0.6}] [expr {$ring_y - 0.6}]

# CAPACITORS
# Seven rows of two. The top row sits between the active plates and the routing channel above,
# and the bottom right unit fills the last place; both plates of a dummy are tied to VSS.
set y_top [expr {$ring_y + 2.5}]
set cap_h [expr {$cap_side + 0.4}]          ;# met3 of one unit
set cap_wide [expr {$cap_side + 1.86}]
set array_left [expr {$ring_right + 3.5}]
set array_top [expr {$y_top - 2.0}]
set array_right [expr {$array_left + $cap_columns * $cap_wide + ($cap_columns - 1) * $cap_gap}]
set array_bottom [expr {$array_top - $cap_rows * $cap_h - ($cap_rows - 1) * $cap_gap}]
set unit 0
set dummy 0
for {set row 0} {$row < $cap_rows} {incr row} {
    set cy [expr {$array_top - $cap_h / 2.0 - $row * ($cap_h + $cap_gap)}]
    for {set column 0} {$column < $cap_columns} {incr column} {
        set cx [expr {$array_left + $cap_wide / 2.0 + $column * ($cap_wide + $cap_gap)}]
        set active [expr {$row > 0 && !($row == $cap_rows - 1 && $column == $cap_columns - 1)}]
        if {$active} {
            set name XC[incr unit]
        } else {
            set name XCD[incr dummy]
        }
        device $name sky130_fd_pr__cap_mim_m3_1 $cx $cy w $cap_side l $cap_side
        set spine($row,$column) [expr {$cx - 0.73}]
        set centre($row) $cy
        if {!$active} {
            r metal4 [expr {$cx + 13.5}] [expr {$cy - 5}] [expr {$cx + 15.91}] [expr {$cy + 5}]
        }
    }
}

# Bottom plates: one met3 plane at VSS over the whole array
r metal3 $array_left $array_bottom $array_right $array_top

# Top plates: a met4 header in the gap under the dummy row, and a spine down each column
set y_header [expr {$array_top - $cap_h - $cap_gap / 2.0}]
r metal4 [expr {$array_left - 1.8}] [expr {$y_header - 0.5}] [expr {$spine(1,[expr {$cap_columns - 1}]) + 1.5}] [expr {$y_header + 0.5}]
for {set column 0} {$column < $cap_columns} {incr column} {
    set last [expr {$column == $cap_columns - 1 ? $cap_rows - 2 : $cap_rows - 1}]
    set x $spine(1,$column)
    r metal4 [expr {$x - 1.5}] [expr {$centre($last) - 5}] [expr {$x + 1.5}] $y_header
}

# OUT
# From the top end of XR16 up to its pad, and along met2 outside the ring down to the header.
set x_stack [expr {$array_left - 1.5}]
set y_res_end [expr {$end_lo + 1.5}]
v1 $x_out $y_res_end
r metal2 [expr {$x_out - 0.15}] $y_res_end [expr {$x_out + 0.15}] [expr {$y_top - $pad_h}]
r metal2 [expr {$x_out - 0.15}] [expr {$y_res_end - 0.15}] [expr {$x_stack + 0.15}] [expr {$y_res_end + 0.15}]
r metal2 [expr {$x_stack - 0.15}] $y_header [expr {$x_stack + 0.15}] $y_res_end
v2 $x_stack $y_header
r metal3 [expr {$x_stack - 0.3}] [expr {$y_header - 0.3}] [expr {$x_stack + 0.3}] [expr {$y_header + 0.3}]
v3 $x_stack $y_header
pad OUT $x_out

# IN
v1 $x_in $y_res_end
r metal2 [expr {$x_in - 0.15}] $y_res_end [expr {$x_in + 0.15}] [expr {$y_top - $pad_h}]
pad IN $x_in

# VSS
# The strap along the bottom edge is the VSS pad. The met3 plane reaches it through met2 only,
# to keep met3 a micron clear of the pad.
set y_strap [expr {min(-$ring_y - 0.8, $array_bottom - 2.3) - 0.5}]
set strap_left [expr {$ring_left - 0.5}]
r metal2 $strap_left [expr {$y_strap - 0.5}] $array_right [expr {$y_strap + 0.5}]
r metal1 [expr {$ring_left + 0.5}] [expr {$y_strap - 0.3}] [expr {$ring_right - 0.5}] -$ring_y
for {set x [expr {$ring_left + 1.0}]} {$x < $ring_right - 0.7} {set x [expr {$x + 2.0}]} {
    v1 $x $y_strap
}
r metal3 $array_left [expr {$array_bottom - 1.2}] $array_right $array_bottom
for {set x [expr {$array_left + 1.0}]} {$x < $array_right - 0.7} {set x [expr {$x + 4.0}]} {
    v2 $x [expr {$array_bottom - 0.6}]
    r metal2 [expr {$x - 0.2}] $y_strap [expr {$x + 0.2}] [expr {$array_bottom - 0.6}]
}
lab VSS metal2 [expr {($ring_left + $ring_right) / 2.0}] [expr {$y_strap + 0.3}]

# OUTPUT
select top cell
writeall force
gds write ../lpf.gds
quit -noprompt
