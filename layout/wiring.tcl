# Wiring procedures shared by the cell scripts. Coordinates are in um.

proc r {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc v1 {cx cy} {
    box [expr {$cx - 0.13}]um [expr {$cy - 0.13}]um [expr {$cx + 0.13}]um [expr {$cy + 0.13}]um
    sky130::via1_draw
}

proc v2 {cx cy} {
    box [expr {$cx - 0.14}]um [expr {$cy - 0.14}]um [expr {$cx + 0.14}]um [expr {$cy + 0.14}]um
    sky130::via2_draw
}

proc v3 {cx cy} {
    box [expr {$cx - 0.16}]um [expr {$cy - 0.16}]um [expr {$cx + 0.16}]um [expr {$cy + 0.16}]um
    sky130::via3_draw
}

proc lab {name layer x y {port 1}} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$port} { port make }
}

# Places a kit device centred on (x, y); the generator centres its cell on the origin.
proc device {name type x y args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set b [box values]
    set dx [expr {round($x * 200) - ([lindex $b 0] + [lindex $b 2]) / 2}]
    set dy [expr {round($y * 200) - ([lindex $b 1] + [lindex $b 3]) / 2}]
    move e ${dx}i
    move n ${dy}i
    select clear
}

proc ptap {x1 x2 y} {
    box ${x1}um [expr {$y - 0.135}]um ${x2}um [expr {$y + 0.135}]um
    sky130::subconn_draw
    sky130::mcon_draw
}

proc ntap {x1 x2 y} {
    box ${x1}um [expr {$y - 0.085}]um ${x2}um [expr {$y + 0.085}]um
    paint nsc
    box [expr {$x1 - 0.08}]um [expr {$y - 0.085}]um [expr {$x2 + 0.08}]um [expr {$y + 0.085}]um
    paint li
    box [expr {$x1 - 0.12}]um [expr {$y - 0.185}]um [expr {$x2 + 0.12}]um [expr {$y + 0.185}]um
    paint nsd
    box ${x1}um [expr {$y - 0.085}]um ${x2}um [expr {$y + 0.085}]um
    sky130::mcon_draw
}
