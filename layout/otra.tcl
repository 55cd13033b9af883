# OTRA: rows of unit devices under horizontal met2 tracks, joined by met3 spines in two side channels.
# Run from build/layout/otra with the kit's magicrc; writes the .mag files there and otra.gds one level up.

# HELPERS
source [file join [file dirname [info script]] wiring.tcl]
source [file join [file dirname [info script]] rows.tcl]

# A cell left by an earlier run would be painted over, so start from an empty one
foreach old [glob -nocomplain *.mag] { file delete $old }
load otra

# ROWS
# Resistors stand side by side with their lower ends level. Each is {name width length top bottom}.
proc resistors {units y_top top_nets bottom_nets {gap 1.4}} {
    global band
    set total [expr {-$gap}]
    set tallest 0
    foreach unit $units {
        lassign $unit name w l
        set total [expr {$total + $w + $gap}]
        set tallest [expr {max($tallest, $l + 4.1)}]
    }
    array set top [track_stack $top_nets $y_top]
    set low [expr {$y_top - [llength $top_nets] * 0.5 - 0.4 - $tallest}]
    set i 0
    foreach net $bottom_nets {
        set bottom($net) [expr {$low - 0.55 - $i * 0.5}]
        dict set band $net $bottom($net)
        track $net metal2 $bottom($net)
        incr i
    }

    set x [expr {-$total / 2.0}]
    foreach unit $units {
        lassign $unit name w l up down
        make $name sky130_fd_pr__res_high_po_0p35 w $w l $l wmax 0 guard 0
        set cx [expr {$x + $w / 2.0}]
        set x [expr {$x + $w + $gap}]
        set cy [expr {$low + $l / 2.0 + 2.05}]
        place $name $cx $cy
        set end [expr {$l / 2.0 + 1.9}]
        r metal1 [expr {$cx - 0.15}] [expr {$cy + $end}] [expr {$cx + 0.15}] [expr {$top($up) + 0.13}]
        v1 $cx $top($up)
        r metal1 [expr {$cx - 0.15}] [expr {$cy - $end}] [expr {$cx + 0.15}] [expr {$bottom($down) - 0.13}]
        v1 $cx $bottom($down)
    }
    return [expr {$low - [llength $bottom_nets] * 0.5 - 0.6}]
}

set widest 0
set dnw_tie 0
set band {}

# BIAS AND TAIL SOURCES
# pfet_01v8 10/2 units, all gated by IBIAS: MPSP, MPSN 2 units, MPT 9, MPB 2, MPR 2, with the
# followers' sources at the ends. The right half is the mirror image of the left one.
set y 0
set units {}
foreach {name drain} {SP GP SP GP T SE T SE B IBIAS T SE R NB T SE T SE T SE R NB T SE B IBIAS T SE T SE SN GN SN GN} {
    set strips [expr {[llength $units] < 8 ? [list VDD $drain] : [list $drain VDD]}]
    lappend units [u XMP${name}_[llength $units] pfet_01v8 1 10 2 $strips IBIAS]
}
set y_nwell [expr {$y + 0.3}]
set y [row $units {IBIAS} {GP VDD SE IBIAS - NB GN} {VDD n} $y]

# ERROR AMPLIFIER INPUTS
# MPAR, MPAP and MPAN in ten 20/4 units each over two rows. The second row is the first one
# reversed, so all three share the centroid, and INP and INN swap sides from row to row.
set order {P N R P N R P R N R P N R P N}
set input {P {CP INP} N {CN INN} R {CR VCM}}
foreach sequence [list $order [lreverse $order]] gates {{INP VCM INN} {INN VCM INP}} {
    set units {}
    foreach side $sequence {
        lassign [dict get $input $side] drain gate
        set strips [expr {[llength $units] < 8 ? [list SE $drain] : [list $drain SE]}]
        lappend units [u XMPA${side}_[incr count($side)] pfet_01v8_lvt 1 20 4 $strips $gate]
    }
    set y [row $units $gates {CP SE CR CN} {VDD n} $y]
}

# CASCODES, OUTPUT DEVICE AND PFET SWITCHES
set units [list \
    [u XMPSD pfet_01v8 1 1 0.15 {VDD DP} PDB] \
    [u XMPSB pfet_01v8 1 1 0.15 {VDD IBIAS} PDB] \
    [u XMPCP pfet_01v8_lvt 2 10 1 {CP EP CP} VSS] \
    [u XMPCR pfet_01v8_lvt 2 10 1 {CR AR CR} VSS] \
    [u XMPCN pfet_01v8_lvt 2 10 1 {CN EN CN} VSS] \
    [u XMPO_1 pfet_01v8_lvt 4 8 2 {VDD OUT VDD OUT VDD} Z] \
    [u XMPO_2 pfet_01v8_lvt 4 8 2 {VDD OUT VDD OUT VDD} Z] \
    [u XMPI pfet_01v8 1 1 1 {PDB VDD} PD] \
    [u XMPSZ pfet_01v8 1 1 0.15 {Z VDD} PDB]]
set y [row $units {VSS Z PD PDB} {PDB OUT VDD IBIAS CR CP EP - EN CN - AR - DP Z} {VDD n} $y]
set y_nwell_low [expr {$y + 0.05}]

# FOLLOWERS AND INP MIRROR
# Each device in its own n-well, tied to its source by the guard ring. MPMP1 is split in two
# around MPMP2, so the pair shares a centroid.
set y [expr {$y - 1.6}]
set units [list \
    [u XMPFP pfet_01v8_lvt 4 20 1 {GP VSS GP VSS GP} EP {tie GP l}] \
    [u XMPMP1_1 pfet_01v8_lvt 2 12.5 1.2 {SP1 DP SP1} DP {tie SP1 l}] \
    [u XMPMP2 pfet_01v8_lvt 4 12.5 1.2 {SP2 Z SP2 Z SP2} DP {tie SP2 r}] \
    [u XMPMP1_2 pfet_01v8_lvt 2 12.5 1.2 {SP1 DP SP1} DP {tie SP1 r}] \
    [u XMPFN pfet_01v8_lvt 4 20 1 {GN VSS GN VSS GN} EN {tie GN r}]]
set y [row $units {EP - DP - EN} {GP - SP1 DP VSS Z SP2 - GN} {VSS p} $y 1.6]

# LOADS AND OUTPUT SINK
# MNLP, MNLN and MNLR in two units each, mirrored about the centre.
set units {}
foreach side {P N R R N P} drain {EP EN AR AR EN EP} {
    set strips [expr {[llength $units] < 3 ? [list VSS $drain] : [list $drain VSS]}]
    lappend units [u XMNL${side}_[incr count(L$side)] nfet_01v8 1 12 6 $strips AR]
}
foreach index {1 2 3} {
    lappend units [u XMNO_$index nfet_01v8 2 10 8 {VSS OUT VSS} NB]
}
set y [row $units {AR - - NB} {OUT VSS EP - EN - AR} {VSS p} $y]

# SINKS AND NFET SWITCHES
set units [list \
    [u XMNSGP nfet_01v8 1 1 0.15 {GP VSS} PD] \
    [u XMNI nfet_01v8 1 0.5 0.15 {PDB VSS} PD] \
    [u XMNSB nfet_01v8 1 1 0.15 {NB VSS} PD] \
    [u XMNSP_1 nfet_01v8 1 8 12 {INP VSS} NB] \
    [u XMNSN_1 nfet_01v8 1 8 12 {INN VSS} NB] \
    [u XMNB nfet_01v8 1 8 12 {NB VSS} NB] \
    [u XMNSN_2 nfet_01v8 1 8 12 {VSS INN} NB] \
    [u XMNSP_2 nfet_01v8 1 8 12 {VSS INP} NB] \
    [u XMNSR nfet_01v8 1 1 0.15 {VSS AR} PD] \
    [u XMNSO nfet_01v8 1 2 0.15 {VSS OUT} PD] \
    [u XMNSGN nfet_01v8 1 1 0.15 {VSS GN} PD]]
set y [row $units {NB - PD} {GP - INP INN - AR PDB NB VSS OUT - GN} {VSS p} $y]

# VIRTUAL GROUNDS
# MNCP and MNCN each in an isolated p-well whose guard ring is the body, at the input. The deep
# n-well ring is tied to VDD along its lower side.
set y [expr {$y - 1.0}]
set units [list \
    [u XMNCP nfet_01v8_lvt 4 5 0.5 {INP DP INP DP INP} GP {dnw INP l}] \
    [u XMNCN nfet_01v8_lvt 4 5 0.5 {INN Z INN Z INN} GN {dnw INN r}]]
set y [row $units {GP GN} {DP - INP INN - Z} {VSS p} $y 7.0]
track VDD metal1 $dnw_tie

# RESISTORS
# RMP1 and RMP2 are each two 2/25 halves in series, in the order 1 2 2 1.
set y [expr {$y - 0.5}]
set units {
    {XREP 1 15 EP EPZ}
    {XRMP1_1 2 25 M1 VDD}
    {XRMP2_1 2 25 M2 VDD}
    {XRMP2_2 2 25 M2 SP2}
    {XRMP1_2 2 25 M1 SP1}
    {XRZ 1 6 Z ZC}
    {XREN 1 15 EN ENZ}
}
set y [resistors $units $y {Z - M1 M2 - EP EN} {EPZ VDD SP1 SP2 ZC OUT VSS ENZ}]

# CAPACITORS
set y [capacitors {{XCEP 20 EPZ VSS} {XCC 15 ZC OUT} {XCEN 20 ENZ VSS}} [expr {$y - 2.0}]]

# TRACKS AND SPINES
# Spines run on met3 in a channel at each side, the INP side on the left and the INN side on
# the right at mirrored places.
set left {INP GP EP - CP CR SE VCM IBIAS NB PD PDB VSS - DP SP1 - VDD}
set right {INN GN EN - CN AR - VSS - Z SP2 - OUT VDD}
set x_left [expr {-$widest / 2.0 - 1.5}]
set x_right [expr {$widest / 2.0 + 1.5}]
set x_min [expr {$x_left - ([llength $left] - 1) * 0.8 - 0.6}]
set x_max [expr {$x_right + ([llength $right] - 1) * 0.8 + 0.6}]
spines $left $right $x_left $x_right 0.8
end_tracks

# WELLS
r nwell [expr {$x_min - 0.5}] $y_nwell [expr {$x_max + 0.5}] $y_nwell_low

# PORTS
foreach {name side port} {INP l 1 INN r 1 OUT r 1 VCM l 1 IBIAS l 1 PD l 1 VDD l 1 VSS l 1 GP l 0 GN r 0} {
    foreach item $tracks {
        lassign $item net layer y
        if {$net eq $name} break
    }
    set x [expr {$side eq "l" ? $x_left + 0.6 : $x_right - 0.6}]
    lab $name $layer $x $y $port
}

# OUTPUT
select top cell
writeall force
gds write ../otra.gds
quit -noprompt
