# Multiplier core: triode quad, feedback pair and input dummy in one isolated p-well.
# Run from build/layout/core with the kit's magicrc; writes the .mag files there and core.gds one level up.

set unit_w 2        ;# every device is two units in parallel, W = 2 x 2 um
set unit_l 6
set pitch 7.0
set row1 0.0        ;# quad
set row2 5.2        ;# feedback pair and input dummy

# HELPERS
source [file join [file dirname [info script]] wiring.tcl]

# A cell left by an earlier run would be painted over, so start from an empty one
foreach old [glob -nocomplain *.mag] { file delete $old }
load core

# DEVICES
# Quad in the order D 1 2 3 4 4 3 2 1 D, feedback row D 5 6 MD MD 6 5 D. Each unit is
# {name, left strip, right strip, gate}; the right half mirrors the left one.
set quad {
    {XD1 VCM VCM VCM} {XM1A V1P INP GP} {XM2A V1N INP GN} {XM3A V1P INN GN} {XM4A V1N INN GP}
    {XM4B INN V1N GP} {XM3B INN V1P GN} {XM2B INP V1N GN} {XM1B INP V1P GP} {XD2 VCM VCM VCM}
}
set feedback {
    {XD3 VCM VCM VCM} {XM5A OUT INP VC1} {XM6A OUT INN VC2} {XMDA INP INN VSS}
    {XMDB INN INP VSS} {XM6B INN OUT VC2} {XM5B INP OUT VC1} {XD4 VCM VCM VCM}
}

set strip [expr {$unit_l / 2.0 + 0.145}]
set pad_lo [expr {$unit_w / 2.0 + 0.16}]
set pad_hi [expr {$unit_w / 2.0 + 0.39}]
set slots1 {V1P 0.75 INP 0.25 INN -0.25 V1N -0.75}
set slots2 {INP 0.6 OUT 0.0 INN -0.6}

proc row_x {index count} {
    global pitch
    return [expr {$pitch * ($index - ($count - 1) / 2.0)}]
}

foreach {units y slots} [list $quad $row1 $slots1 $feedback $row2 $slots2] {
    set count [llength $units]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $units $i] name left right gate
        set x [row_x $i $count]
        device $name sky130_fd_pr__nfet_01v8_lvt $x $y w $unit_w l $unit_l nf 1 guard 0 topc 1 botc 1
        if {$gate eq "VCM"} {
            # Dummy: source, drain and gate shorted to the body by one met1 plate
            r metal1 [expr {$x - $strip - 0.115}] [expr {$y - $pad_hi}] [expr {$x + $strip + 0.115}] [expr {$y + $pad_hi}]
            r metal1 [expr {$x - 0.5}] [expr {$y - 2.6}] [expr {$x + 0.5}] [expr {$y + 2.6}]
            continue
        }
        foreach net [list $left $right] side {-1 1} {
            v1 [expr {$x + $side * $strip}] [expr {$y + [dict get $slots $net]}]
        }
    }
}

# GATES
# Top bars take the upper pads, bottom bars the lower ones; the input dummy goes up to VSS on met2.
proc gate_bar {units y side net x1 x2} {
    global pad_lo pad_hi
    set count [llength $units]
    set ybar [expr {$y + $side * 1.9}]
    r metal1 $x1 [expr {$ybar - 0.15}] $x2 [expr {$ybar + 0.15}]
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $units $i 3] ne $net} continue
        set x [row_x $i $count]
        r metal1 [expr {$x - 0.5}] [expr {$y + $side * $pad_lo}] [expr {$x + 0.5}] $ybar
    }
}
gate_bar $quad $row1 1 GP -27.5 27.5
gate_bar $quad $row1 -1 GN -20.5 20.5
gate_bar $feedback $row2 1 VC1 -20.5 20.5
gate_bar $feedback $row2 -1 VC2 -13.5 13.5

set vss_y 10.75
foreach x {-3.5 3.5} {
    r metal1 [expr {$x - 0.3}] [expr {$row2 + $pad_lo - 0.06}] [expr {$x + 0.3}] [expr {$row2 + $pad_hi + 0.03}]
    v1 $x [expr {$row2 + 1.275}]
    r metal2 [expr {$x - 0.15}] [expr {$row2 + 1.275}] [expr {$x + 0.15}] $vss_y
    v1 $x $vss_y
}
r metal2 -3.65 [expr {$vss_y - 0.15}] 3.65 [expr {$vss_y + 0.15}]

# DRAIN AND SOURCE BUSES
foreach {net y x1 x2} [list \
        V1P [expr {$row1 + 0.75}] -28.5 28.5  V1N [expr {$row1 - 0.75}] -28.5 28.5 \
        INP [expr {$row1 + 0.25}] -36.2 37.2  INN [expr {$row1 - 0.25}] -37.2 36.2 \
        OUT $row2 -21.5 21.5 \
        INP [expr {$row2 + 0.6}] -36.2 37.2  INN [expr {$row2 - 0.6}] -37.2 36.2] {
    r metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Row links on met3 at both ends, placed so that INP and INN have the same length. OUT runs
# between INP and INN in the feedback row, so it couples to both alike.
foreach {x ylo yhi} [list -36.0 0.25 5.8  37.0 0.25 5.8  -37.0 -0.25 4.6  36.0 -0.25 4.6] {
    v2 $x $ylo
    v2 $x $yhi
    r metal3 [expr {$x - 0.2}] [expr {$ylo - 0.2}] [expr {$x + 0.2}] [expr {$yhi + 0.2}]
}

# BODY TAPS
foreach y {-2.6 2.6 7.8} {
    ptap -34.5 34.5 $y
}

# ISOLATED P-WELL
# Deep n-well ring tied to VDD on met1 along its lower side, so that its capacitance sits on a driven net.
set well_x 36.6
set well_lo -4.5
set well_hi 9.75
r pwell [expr {-$well_x + 1.03}] [expr {$well_lo + 1.03}] [expr {$well_x - 1.03}] [expr {$well_hi - 1.03}]
box -${well_x}um ${well_lo}um ${well_x}um ${well_hi}um
sky130::deep_nwell_draw
box -30um [expr {$well_lo - 0.115}]um 30um [expr {$well_lo + 0.055}]um
sky130::mcon_draw

# SUBSTRATE TAP
ptap -8 8 $vss_y

# PORTS
r metal1 -31.2 [expr {$well_lo - 0.115}] -30.06 [expr {$well_lo + 0.055}]
r metal1 8.06 [expr {$vss_y - 0.165}] 9.0 [expr {$vss_y + 0.165}]
r metal1 34.56 2.435 35.0 2.765
foreach {name layer x y} [list \
        V1P metal2 -28.3 0.75  V1N metal2 -28.3 -0.75  GP metal1 -27.3 1.9  GN metal1 -20.3 -1.9 \
        VC1 metal1 -20.3 [expr {$row2 + 1.9}]  VC2 metal1 -13.3 [expr {$row2 - 1.9}] \
        INP metal2 -33.0 0.25  INN metal2 -33.0 -0.25  OUT metal2 -21.3 $row2 \
        VCM metal1 34.8 2.6  VDD metal1 -30.8 [expr {$well_lo - 0.03}]  VSS metal1 8.8 $vss_y] {
    lab $name $layer $x $y
}

# OUTPUT
select top cell
writeall force
gds write ../core.gds
quit -noprompt
