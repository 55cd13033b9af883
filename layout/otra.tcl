# OTRA: devices and wells placed by group, without wiring, so this cell is not yet in make layout.
# Run from build/layout/otra with the kit's magicrc; writes the .mag files there and otra.gds one level up.

# SIZES
# Each entry: name, generator, total W, L, fingers. The error amplifiers are being resized, so
# their entries follow the OTRA table and nothing below depends on their values.
set bias {
    XMPB  pfet_01v8     20 2    2
    XMPR  pfet_01v8     20 2    2
    XMNB  nfet_01v8     8  12   2
}
set error_amps {
    XMNAR nfet_01v8_lvt 60 3    6
    XMNAP nfet_01v8_lvt 60 3    6
    XMNAN nfet_01v8_lvt 60 3    6
    XMNER nfet_01v8     10 0.15 2
    XMNEP nfet_01v8     10 0.15 2
    XMNEN nfet_01v8     10 0.15 2
    XMPLR pfet_01v8_lvt 32 8    4
    XMPLP pfet_01v8_lvt 32 8    4
    XMPLN pfet_01v8_lvt 32 8    4
}
set grounds {
    XMNSP nfet_01v8     16 12   2
    XMNSN nfet_01v8     16 12   2
}
set mirror {
    XMPMP1 pfet_01v8_lvt 50 1.2 5
    XMPMP2 pfet_01v8_lvt 50 1.2 5
}
set output {
    XMPO  pfet_01v8_lvt 64 2    8
    XMNO  nfet_01v8     60 8    6
}
set switches {
    XMPI   pfet_01v8    1   1    1
    XMNI   nfet_01v8    0.5 0.15 1
    XMPSB  pfet_01v8    1   0.15 1
    XMPSD  pfet_01v8    1   0.15 1
    XMPSZ  pfet_01v8    1   0.15 1
    XMPSR  pfet_01v8    1   0.15 1
    XMNSB  nfet_01v8    1   0.15 1
    XMNSGP nfet_01v8    1   0.15 1
    XMNSGN nfet_01v8    1   0.15 1
    XMNSO  nfet_01v8    2   0.15 1
}
set cascodes {
    XMNCP nfet_01v8_lvt 20 0.5  4
    XMNCN nfet_01v8_lvt 20 0.5  4
}
set loop_cap 18          ;# CGP, CGN side
set miller_cap 15        ;# CC side
set degeneration {2 50}  ;# RMP1, RMP2 W and L
set nulling {1 6}        ;# RZ W and L
set gap 1.5              ;# between guard rings of different nets

# HELPERS
proc bounds {name} {
    select cell $name
    set b [box values]
    select clear
    return [list [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}] [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]]
}

proc move_to {name x y} {
    select cell $name
    set b [box values]
    move e [expr {round($x * 200) - ([lindex $b 0] + [lindex $b 2]) / 2}]i
    move n [expr {round($y * 200) - ([lindex $b 1] + [lindex $b 3]) / 2}]i
    select clear
}

# Generates one row of cells off to the side, then lays them out left to right with their
# tops on y_top; returns the row's lowest edge. Two equal cells generated on the same spot
# would be refused, so each is generated at its own place.
set spare 0
proc place_row {cells y_top} {
    global gap spare
    set sizes {}
    set height 0
    foreach {name type args} $cells {
        box [incr spare 200]um -2000um [expr {$spare}]um -2000um
        magic::gencell sky130::$type $name {*}$args
        set size [bounds $name]
        lappend sizes $size
        set height [expr {max($height, [lindex $size 1])}]
    }
    set x 0
    foreach {name type args} $cells size $sizes {
        lassign $size w h
        move_to $name [expr {$x + $w / 2.0}] [expr {$y_top - $h / 2.0}]
        set x [expr {$x + $w + $gap}]
    }
    return [expr {$y_top - $height - $gap}]
}

proc mos {table} {
    set cells {}
    foreach {name type width length fingers} $table {
        lappend cells $name sky130_fd_pr__$type \
            [list w [expr {$width / double($fingers)}] l $length nf $fingers guard 1 topc 1 botc 1]
    }
    return $cells
}

foreach old [glob -nocomplain *.mag] { file delete $old }
load otra

# PLACEMENT
set y 0
set y [place_row [mos $bias] $y]
set y [place_row [mos $error_amps] $y]
set y [place_row [concat [mos $mirror] [mos $output]] $y]
set y [place_row [concat [mos $grounds] [mos $switches]] $y]
set y [place_row [list \
    XCGP sky130_fd_pr__cap_mim_m3_1 [list w $loop_cap l $loop_cap] \
    XCGN sky130_fd_pr__cap_mim_m3_1 [list w $loop_cap l $loop_cap] \
    XCC sky130_fd_pr__cap_mim_m3_1 [list w $miller_cap l $miller_cap] \
    XRMP1 sky130_fd_pr__res_high_po_0p35 [list w [lindex $degeneration 0] l [lindex $degeneration 1] wmax 0 guard 1] \
    XRMP2 sky130_fd_pr__res_high_po_0p35 [list w [lindex $degeneration 0] l [lindex $degeneration 1] wmax 0 guard 1] \
    XRZ sky130_fd_pr__res_high_po_0p35 [list w [lindex $nulling 0] l [lindex $nulling 1] wmax 0 guard 1]] $y]

# Each common-gate device gets its own p-well over a deep n-well, with the body at its source.
set x 0
foreach {name type width length fingers} $cascodes {
    box [incr spare 200]um -2000um [expr {$spare}]um -2000um
    magic::gencell sky130::sky130_fd_pr__$type $name w [expr {$width / double($fingers)}] l $length nf $fingers guard 1 topc 1 botc 1
    lassign [bounds $name] w h
    set cx [expr {$x + $w / 2.0 + 2.5}]
    set cy [expr {$y - $h / 2.0 - 2.5}]
    move_to $name $cx $cy
    box [expr {$cx - $w / 2.0 - 1.5}]um [expr {$cy - $h / 2.0 - 1.5}]um [expr {$cx + $w / 2.0 + 1.5}]um [expr {$cy + $h / 2.0 + 1.5}]um
    sky130::deep_nwell_draw
    set x [expr {$x + $w + 8.0}]
}

# OUTPUT
select top cell
writeall force
gds write ../otra.gds
quit -noprompt
