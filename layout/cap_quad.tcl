source [file join [file dirname [info script]] draw.tcl]

# GEOMETRY
# Units sit on an 18 um pitch in a 4 x 4 array: the inner 2 x 2 are C1 to C4, the outer ring dummies.
set pitch 18.0
set mim_half 7.88
set plate_half 7.68
set frame_start -4.5
set frame_width 4.0
set frame_inner 72.5
set frame_outer 76.5
set strap_half 2.0
set route_half 1.0
set route_overhang 2.0

proc centre {index} {
    global pitch
    expr {($index + 0.5) * $pitch}
}

# A cap_cmim of 15.76 um square, its Vmim array under a TopMetal1 plate 0.2 um inside the MIM edge.
proc unit_cap {column row} {
    global mim_half plate_half
    set x [centre $column]
    set y [centre $row]
    rect mimcap [expr {$x - $mim_half}] [expr {$y - $mim_half}] [expr {$x + $mim_half}] [expr {$y + $mim_half}]
    rect mimcc [expr {$x - $plate_half}] [expr {$y - $plate_half}] [expr {$x + $plate_half}] [expr {$y + $plate_half}]
    rect m6 [expr {$x - $plate_half}] [expr {$y - $plate_half}] [expr {$x + $plate_half}] [expr {$y + $plate_half}]
}

load cap_quad -silent
tech unlock *
snap internal

# BOTTOM PLATE
# One Metal5 plate under every unit is the vss side of all sixteen.
rect m5 $frame_start $frame_start $frame_outer $frame_outer

# UNITS
for {set column 0} {$column < 4} {incr column} {
    for {set row 0} {$row < 4} {incr row} {
        unit_cap $column $row
    }
}

# VSS FRAME
set frame_end [expr {$frame_start + $frame_width}]
rect m6 $frame_start $frame_start $frame_outer $frame_end
rect m6 $frame_start $frame_inner $frame_outer $frame_outer
rect m6 $frame_start $frame_start $frame_end $frame_outer
rect m6 $frame_inner $frame_start $frame_outer $frame_outer
rect via5 [expr {$frame_start + 1.0}] [expr {$frame_start + 1.0}] [expr {$frame_outer - 1.0}] [expr {$frame_end - 1.0}]
rect via5 [expr {$frame_start + 1.0}] [expr {$frame_inner + 1.0}] [expr {$frame_outer - 1.0}] [expr {$frame_outer - 1.0}]

# DUMMY TOP PLATES
# Every dummy meets the frame by one strap on each outer side, so the four active units see the same ring.
set outer_low [expr {[centre 0] - $plate_half}]
set outer_high [expr {[centre 3] + $plate_half}]
for {set index 0} {$index < 4} {incr index} {
    set low [expr {[centre $index] - $strap_half}]
    set high [expr {[centre $index] + $strap_half}]
    rect m6 $low $frame_end $high $outer_low
    rect m6 $low $outer_high $high $frame_inner
    rect m6 $frame_end $low $outer_low $high
    rect m6 $outer_high $low $frame_inner $high
}

# ACTIVE TOP PLATES
# C1 and C2 take one diagonal of the core, C3 and C4 the other. Each TopMetal2 route runs from its
# plate's centre straight out over the dummy beside it, so the four routes are mirror images.
set left_end [expr {$frame_start - $route_overhang}]
set right_end [expr {$frame_outer + $route_overhang}]
foreach {column row name} {1 2 c1  2 1 c2  2 2 c3  1 1 c4} {
    set x [centre $column]
    set y [centre $row]
    set low [expr {$y - $route_half}]
    set high [expr {$y + $route_half}]
    rect via6 [expr {$x - $route_half}] $low [expr {$x + $route_half}] $high
    if {$column == 1} {
        rect m7 $left_end $low [expr {$x + $route_half}] $high
        set port_x [expr {$left_end + $route_half}]
    } else {
        rect m7 [expr {$x - $route_half}] $low $right_end $high
        set port_x [expr {$right_end - $route_half}]
    }
    label_at $name m7 $port_x $y
}

# VSS PORT
label_at vss m6 [expr {$frame_start + $frame_width / 2.0}] [expr {2 * $pitch}]

gds write cap_quad
quit -noprompt
