# Carrier adder: two pfet source followers, each in its own n-well, fed by pfet current sources.
# Run from build/layout/adder with the kit's magicrc; writes the .mag files there and adder.gds one level up.

# SIZES
set source_w 40          ;# MBIAS, MSP1, MSP2, MSN1, MSN2
set source_l 1
set follower_w 10        ;# MFP, MFN, per finger
set follower_l 0.5
set follower_nf 8
set switch_pw 1          ;# MINVP, MPUB
set switch_nw 0.5        ;# MINVN, MPDP, MPDN
set switch_l 0.15

# HELPERS
source [file join [file dirname [info script]] wiring.tcl]

# Strip of a small switch brought out sideways on met1, clear of its gate pads; returns
# the centre of the 0.3 um column where the strip can turn up or down.
proc side {x y dir} {
    global switch_l
    r metal1 [expr {$x + $dir * ($switch_l / 2.0 + 0.03)}] [expr {$y - 0.15}] [expr {$x + $dir * 0.95}] [expr {$y + 0.15}]
    return [expr {$x + $dir * 0.8}]
}

proc column {x y1 y2} {
    r metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# A cell left by an earlier run would be painted over, so start from an empty one
foreach old [glob -nocomplain *.mag] { file delete $old }
load adder

# CURRENT SOURCES
# MSP1 MSN1 MBIAS MSN2 MSP2 in one n-well at VDD, drains towards the centre.
set pitch [expr {$source_l + 1.2}]
set strip [expr {$source_l / 2.0 + 0.145}]
set pad_lo [expr {$source_w / 2.0 + 0.205}]
set pad_hi [expr {$source_w / 2.0 + 0.435}]
set y_vdd [expr {$source_w / 2.0 - 2}]
set y_gp 2.0
set y_gn -2.0
set sources {XMSP1 VDD GP XMSN1 VDD GN XMBIAS VDD IBIAS XMSN2 GN VDD XMSP2 GP VDD}
set slot [dict create VDD $y_vdd GP $y_gp GN $y_gn IBIAS [expr {-$source_w / 2.0 + 0.5}]]
set index -2
foreach {name left right} $sources {
    set x [expr {$index * $pitch}]
    device $name sky130_fd_pr__pfet_01v8 $x 0 w $source_w l $source_l nf 1 guard 0 topc 1 botc 1
    v1 [expr {$x - $strip}] [dict get $slot $left]
    v1 [expr {$x + $strip}] [dict get $slot $right]
    incr index
}
set row_edge [expr {2 * $pitch + $source_l / 2.0 + 1.49}]

# A W = 40 source is taller than the latch-up reach of the tap rows above and below it,
# so an n-tap column stands at each end of the row.
foreach side {-1 1} {
    set x [expr {$side * ($row_edge - 0.6)}]
    box [expr {$x - 0.085}]um -${pad_lo}um [expr {$x + 0.085}]um ${pad_lo}um
    paint nsc
    box [expr {$x - 0.085}]um [expr {-$pad_lo - 0.08}]um [expr {$x + 0.085}]um [expr {$pad_lo + 0.08}]um
    paint li
    box [expr {$x - 0.185}]um [expr {-$pad_lo - 0.12}]um [expr {$x + 0.185}]um [expr {$pad_lo + 0.12}]um
    paint nsd
}

# Gate bars on both pad rows; the lower one takes the MBIAS drain and the MPUB pull-up.
set bar_x [expr {2 * $pitch + $source_l / 2.0 - 0.02}]
r metal1 -$bar_x $pad_lo $bar_x $pad_hi
r metal1 -$bar_x [expr {-$pad_hi - 0.165}] $bar_x -$pad_lo
set y_bar [expr {-$pad_hi + 0.035}]
r metal2 [expr {$strip - 0.15}] $y_bar [expr {$strip + 0.15}] [dict get $slot IBIAS]
v1 $strip $y_bar

r metal2 [expr {-$row_edge + 0.2}] [expr {$y_vdd - 0.15}] [expr {$row_edge - 0.2}] [expr {$y_vdd + 0.15}]

# FOLLOWERS
# Each in the ring that the generator draws in its own n-well; the ring is tied to the source.
set finger [expr {$follower_l + 0.29}]
set half [expr {$follower_nf / 2.0 * $finger}]
set ring_x [expr {$half + 0.57}]
set ring_y [expr {$follower_w / 2.0 + 0.745}]
set well_half [expr {$ring_x + 0.265}]
set follower_x [expr {$row_edge + 1.4 + $well_half}]
set fpad_lo [expr {$follower_w / 2.0 + 0.205}]
set fpad_hi [expr {$follower_w / 2.0 + 0.435}]

foreach {name x gate source drain_y source_y tie} [list \
        XMFP -$follower_x CARP GP $y_gn $y_gp viagl \
        XMFN $follower_x CARN GN $y_gp $y_gn viagr] {
    device $name sky130_fd_pr__pfet_01v8 $x 0 w $follower_w l $follower_l nf $follower_nf \
        guard 1 topc 1 botc 1 $tie 100
    for {set k 0} {$k <= $follower_nf} {incr k} {
        set xs [expr {$x - $half + $k * $finger}]
        v1 $xs [expr {$k % 2 ? $drain_y : $source_y}]
    }
    r metal1 [expr {$x - $half + 0.1}] $fpad_lo [expr {$x + $half - 0.1}] $fpad_hi
    r metal1 [expr {$x - 0.2}] $fpad_lo [expr {$x + 0.2}] [expr {$ring_y + 1.2}]
    set side [expr {$x < 0 ? -1 : 1}]
    v1 [expr {$x + $side * $ring_x}] $source_y
    r metal2 [expr {$x - $half - 0.15}] [expr {$drain_y - 0.15}] [expr {$x + $half + 0.15}] [expr {$drain_y + 0.15}]
    lab $gate metal1 $x [expr {$ring_y + 1.0}]
}
r metal2 [expr {-$follower_x - $ring_x - 0.15}] [expr {$y_gp - 0.15}] [expr {2 * $pitch - $strip + 0.15}] [expr {$y_gp + 0.15}]
r metal2 [expr {-2 * $pitch + $strip - 0.15}] [expr {$y_gn - 0.15}] [expr {$follower_x + $ring_x + 0.15}] [expr {$y_gn + 0.15}]

# SWITCHES
# PD inverter and IBIAS pull-up in the VDD well below the sources, GP and GN pull-downs
# beside the follower wells, all gates on one PD bar.
set y_ntap_lo [expr {-$pad_hi - 1.2}]
set y_ntap_hi [expr {$pad_hi + 0.9}]
set y_pswitch [expr {$y_ntap_lo - 2.0}]
set y_pd [expr {$y_pswitch - 1.65}]
set y_nswitch [expr {$y_pd - 1.35}]
set y_ptap [expr {$y_nswitch - 1.9}]
set x_pull [expr {$follower_x + $ring_x - 0.75}]

device XMINVP sky130_fd_pr__pfet_01v8 -2 $y_pswitch w $switch_pw l $switch_l nf 1 guard 0 topc 1 botc 1
device XMPUB sky130_fd_pr__pfet_01v8 2 $y_pswitch w $switch_pw l $switch_l nf 1 guard 0 topc 1 botc 1
device XMINVN sky130_fd_pr__nfet_01v8 -2 $y_nswitch w $switch_nw l $switch_l nf 1 guard 0 topc 1 botc 1
device XMPDP sky130_fd_pr__nfet_01v8 -$x_pull $y_nswitch w $switch_nw l $switch_l nf 1 guard 0 topc 1 botc 1
device XMPDN sky130_fd_pr__nfet_01v8 $x_pull $y_nswitch w $switch_nw l $switch_l nf 1 guard 0 topc 1 botc 1

set ppad_lo [expr {$switch_pw / 2.0 + 0.205}]
set ppad_hi [expr {$switch_pw / 2.0 + 0.435}]
set npad_lo [expr {$switch_nw / 2.0 + 0.16}]
set npad_hi [expr {$switch_nw / 2.0 + 0.39}]

# The generator's pads on a 0.15 um gate are under the met1 minimum area, so each is lengthened.
foreach {x y lo hi} [list -2 $y_pswitch $ppad_lo $ppad_hi  2 $y_pswitch $ppad_lo $ppad_hi \
        -2 $y_nswitch $npad_lo $npad_hi  -$x_pull $y_nswitch $npad_lo $npad_hi  $x_pull $y_nswitch $npad_lo $npad_hi] {
    foreach dir {-1 1} {
        r metal1 [expr {$x - 0.145}] [expr {$y + $dir * $lo}] [expr {$x + 0.145}] [expr {$y + $dir * ($hi + 0.08)}]
    }
}

# VDD to both tap rows and the sources
ntap -4.5 1.38 $y_ntap_lo
ntap -4.5 4.5 $y_ntap_hi
column [side -2 $y_pswitch -1] $y_pswitch $y_ntap_lo
column [side 2 $y_pswitch -1] $y_pswitch $y_ntap_lo
r metal2 -0.15 $y_vdd 0.15 $y_ntap_hi
v1 0 $y_ntap_hi
v1 -4.0 $y_ntap_lo
v2 -4.0 [expr {$y_ntap_lo + 0.02}]
v2 -4.0 $y_vdd
r metal3 -4.2 $y_ntap_lo -3.8 $y_vdd

# IBIAS from the pull-up drain to the lower gate bar
column [side 2 $y_pswitch 1] $y_pswitch [expr {-$pad_hi - 0.165}]

# PDB from the inverter to the pull-up gate
v1 [side -2 $y_pswitch 1] $y_pswitch
v1 [side -2 $y_nswitch 1] $y_nswitch
set y_pdb [expr {$y_pswitch + ($ppad_lo + $ppad_hi) / 2.0}]
r metal1 1.8 [expr {$y_pswitch + $ppad_lo}] 2.2 [expr {$y_pswitch + $ppad_hi}]
v1 2.0 $y_pdb
r metal2 -1.35 $y_nswitch -1.05 $y_pdb
r metal2 -1.35 [expr {$y_pdb - 0.15}] 2.15 [expr {$y_pdb + 0.15}]

# PD bar and its gates
r metal1 [expr {-$x_pull - 0.3}] [expr {$y_pd - 0.15}] [expr {$x_pull + 0.3}] [expr {$y_pd + 0.15}]
r metal1 -2.145 [expr {$y_pswitch - $ppad_lo}] -1.855 $y_pd
foreach x [list -2 -$x_pull $x_pull] {
    r metal1 [expr {$x - 0.145}] $y_pd [expr {$x + 0.145}] [expr {$y_nswitch + $npad_lo}]
}

# Pull-downs: drains up the ring's met1 to the followers' sources, sources down to VSS
foreach x [list -$x_pull $x_pull] dir {-1 1} {
    column [side $x $y_nswitch $dir] $y_nswitch -$ring_y
    column [side $x $y_nswitch [expr {-$dir}]] $y_nswitch $y_ptap
}
column [side -2 $y_nswitch -1] $y_nswitch $y_ptap

# VSS tap and the follower drains
ptap [expr {-$x_pull - 1.2}] [expr {$x_pull + 1.2}] $y_ptap
foreach dir {-1 1} y [list $y_gn $y_gp] {
    set inner [expr {$dir * ($follower_x - $half)}]
    set x [expr {$dir * ($follower_x - $half - 1.2)}]
    r metal2 $inner [expr {$y - 0.15}] [expr {$x - $dir * 0.15}] [expr {$y + 0.15}]
    v2 $x $y
    r metal3 [expr {$x - 0.2}] $y_ptap [expr {$x + 0.2}] $y
    v1 $x $y_ptap
    v2 $x [expr {$y_ptap + 0.02}]
}

# WELLS
set well_lo [expr {$y_pswitch - $ppad_hi - 0.3}]
r nwell -$row_edge $well_lo $row_edge [expr {$y_ntap_hi + 0.5}]

# PORTS
r metal1 [expr {$x_pull + 1.26}] [expr {$y_ptap - 0.165}] [expr {$x_pull + 1.8}] [expr {$y_ptap + 0.165}]
r metal1 4.56 [expr {$y_ntap_hi - 0.145}] 5.2 [expr {$y_ntap_hi + 0.145}]
foreach {name layer x y} [list \
        GP metal2 [expr {-$pitch}] $y_gp  GN metal2 $pitch $y_gn  IBIAS metal1 -$pitch [expr {-$pad_hi - 0.05}] \
        PD metal1 [expr {-$x_pull + 1.0}] $y_pd  VDD metal1 4.9 $y_ntap_hi  VSS metal1 [expr {$x_pull + 1.6}] $y_ptap] {
    lab $name $layer $x $y
}

# OUTPUT
select top cell
writeall force
gds write ../adder.gds
quit -noprompt
