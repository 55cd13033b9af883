# Carrier polarity switch: four nfet_01v8 in one row between two dummies, ports on the top edge.
# Run from build/layout/carrier_switch with the kit's magicrc; writes the .mag files there and carrier_switch.gds one level up.

# SIZES
set finger_w 5           ;# MSP, MXP, MXN, MSN, per finger
set finger_l 0.15
set fingers 4
set diff_gap 1.5         ;# between diffusions, room for two met1 wires
set pad_w 0.6
set pad_h 1.0

# HELPERS
source [file join [file dirname [info script]] wiring.tcl]

# A cell left by an earlier run would be painted over, so start from an empty one
foreach old [glob -nocomplain *.mag] { file delete $old }
load carrier_switch

# DEVICES
# Row D MSP MXP MXN MSN D. The right half mirrors the left one, so MSN is the image of MSP and
# MXN of MXP. Sources are the outer and middle strips, drains the other two.
# At L = 0.15 the generator contacts the fingers at the top and the bottom in turn, so each
# switch has a gate bar on both sides, joined by a met1 ear in the gap on its outer side.
set strip_pitch [expr {$finger_l + 0.33}]
set diff_half [expr {$fingers / 2.0 * $strip_pitch + 0.145}]
set pitch [expr {2 * $diff_half + $diff_gap}]
set pad_lo [expr {$finger_w / 2.0 + 0.16}]
set pad_hi [expr {$finger_w / 2.0 + 0.39}]
set dummy_x [expr {1.5 * $pitch + $diff_half + $diff_gap + 0.365}]
set outer_via [expr {$fingers / 2.0 * $strip_pitch + 0.18}]   ;# outer edge of a strip's via1

set y_source 1.6
set y_carp_sw 0.4
set y_carn_sw -0.4
set switches [list \
    XMSP [expr {-1.5 * $pitch}] CARP $y_carp_sw CPOL_N \
    XMXP [expr {-0.5 * $pitch}] CARP $y_carn_sw CPOL_P \
    XMXN [expr {0.5 * $pitch}] CARN $y_carp_sw CPOL_P \
    XMSN [expr {1.5 * $pitch}] CARN $y_carn_sw CPOL_N]
foreach {name x source y_drain gate} $switches {
    device $name sky130_fd_pr__nfet_01v8 $x 0 w $finger_w l $finger_l nf $fingers guard 0 topc 1 botc 1
    for {set k 0} {$k <= $fingers} {incr k} {
        set xs [expr {$x + ($k - $fingers / 2.0) * $strip_pitch}]
        v1 $xs [expr {$k % 2 ? $y_drain : $y_source}]
    }
    set bar [expr {$fingers / 2.0 * $strip_pitch - 0.095}]
    set side [expr {$x < 0 ? -1 : 1}]
    set ear [expr {$x + $side * ($outer_via + 0.35)}]
    foreach dir {-1 1} {
        r metal1 [expr {$x - $side * $bar}] [expr {$dir * $pad_lo}] [expr {$ear + $side * 0.15}] [expr {$dir * $pad_hi}]
    }
    r metal1 [expr {$ear - 0.15}] -$pad_hi [expr {$ear + 0.15}] $pad_hi
}

# Dummies: strips and lower gate pad joined down to the tap
set y_tap [expr {-$pad_hi - 0.7}]
foreach x [list -$dummy_x $dummy_x] name {XD1 XD2} {
    device $name sky130_fd_pr__nfet_01v8 $x 0 w $finger_w l $finger_l nf 1 guard 0 topc 1 botc 1
    r metal1 [expr {$x - 0.355}] $y_tap [expr {$x + 0.355}] [expr {-$finger_w / 2.0 + 0.5}]
    r metal1 [expr {$x - 0.145}] $pad_lo [expr {$x + 0.145}] [expr {$pad_hi + 0.2}]
}

# SOURCE AND DRAIN TRACKS
proc track {y x1 x2} {
    r metal2 [expr {$x1 - 0.13}] [expr {$y - 0.15}] [expr {$x2 + 0.13}] [expr {$y + 0.15}]
}
set outer [expr {$fingers / 2.0 * $strip_pitch}]
set inner [expr {$outer - $strip_pitch}]
track $y_source [expr {-1.5 * $pitch - $outer}] [expr {-0.5 * $pitch + $outer}]
track $y_source [expr {0.5 * $pitch - $outer}] [expr {1.5 * $pitch + $outer}]
track $y_carp_sw [expr {-1.5 * $pitch - $inner}] [expr {0.5 * $pitch + $inner}]
track $y_carn_sw [expr {-0.5 * $pitch - $inner}] [expr {1.5 * $pitch + $inner}]

# GATE TRACKS
set y_cpol_p [expr {$pad_hi + 0.7}]
set y_cpol_n [expr {$y_cpol_p + 0.6}]
set x_gate_pad [expr {1.5 * $pitch + 0.8}]
foreach {name x source y_drain gate} $switches {
    set y_gate [expr {$gate eq "CPOL_N" ? $y_cpol_n : $y_cpol_p}]
    r metal1 [expr {$x - 0.15}] $pad_lo [expr {$x + 0.15}] [expr {$y_gate + 0.13}]
    v1 $x $y_gate
}
track $y_cpol_n -$x_gate_pad [expr {1.5 * $pitch}]
track $y_cpol_p [expr {-0.5 * $pitch}] $x_gate_pad

# PADS
# Every signal leaves on a met2 pad on the top edge. The via sits low in the pad and the
# label high, so that the label stays on plain met2.
set y_top [expr {$y_cpol_n + 1.4}]
set y_via [expr {$y_top - $pad_h + 0.2}]
set y_label [expr {$y_top - 0.25}]
proc pad {name x} {
    global pad_w pad_h y_top y_label
    r metal2 [expr {$x - $pad_w / 2.0}] [expr {$y_top - $pad_h}] [expr {$x + $pad_w / 2.0}] $y_top
    lab $name metal2 $x $y_label
}

# Carrier risers on met1 in the gaps: CARP and CARN beside the ears of MXP and MXN, the
# outputs side by side in the centre gap, turning out to their pads at the top.
set x_carp [expr {-$pitch - 0.35}]
foreach {name x y_from x_pad} [list \
        CARP $x_carp $y_source $x_carp \
        CARN [expr {-$x_carp}] $y_source [expr {-$x_carp}] \
        CARP_SW -0.35 $y_carp_sw -1.0 \
        CARN_SW 0.35 $y_carn_sw 1.0] {
    v1 $x $y_from
    r metal1 [expr {$x - 0.15}] $y_from [expr {$x + 0.15}] [expr {$y_via + 0.15}]
    r metal1 [expr {$x - 0.15}] [expr {$y_via - 0.15}] [expr {$x_pad + ($x_pad < $x ? -0.15 : 0.15)}] [expr {$y_via + 0.15}]
    v1 $x_pad $y_via
    pad $name $x_pad
}

# Gate pads at the ends of their tracks
foreach {name x y_gate} [list CPOL_N -$x_gate_pad $y_cpol_n CPOL_P $x_gate_pad $y_cpol_p] {
    r metal2 [expr {$x - 0.15}] $y_gate [expr {$x + 0.15}] [expr {$y_top - $pad_h}]
    pad $name $x
}

# SUBSTRATE TAP AND VSS STRAP
# The strap along the bottom edge is the VSS pad.
set x_edge [expr {$dummy_x + 0.6}]
ptap -$x_edge $x_edge $y_tap
set y_strap [expr {$y_tap - 0.5}]
r metal1 -$x_edge [expr {$y_strap - 0.3}] $x_edge $y_tap
r metal2 -$x_edge [expr {$y_strap - 0.4}] $x_edge [expr {$y_strap + 0.4}]
for {set x [expr {-$x_edge + 0.5}]} {$x < $x_edge - 0.3} {set x [expr {$x + 1.0}]} {
    v1 $x [expr {$y_strap - 0.1}]
}
lab VSS metal2 0 [expr {$y_strap + 0.25}]

# OUTPUT
select top cell
writeall force
gds write ../carrier_switch.gds
quit -noprompt
