source [file join [file dirname [info script]] draw.tcl]

# GEOMETRY
# Units sit on a 20.6 um pitch in a 4 x 4 array: the inner 2 x 2 are C1 to C4, the outer ring dummies.
# A TopMetal1 mesh on vss runs between all units, so neighbouring plates see the mesh, not each other.
set pitch 20.6
set mim_half 7.88
set plate_half 7.68
set mesh_half 0.82
set plate_margin 1.5
set strap_half 2.0
set route_half 1.0
set route_overhang 2.0
set span [expr {4 * $pitch}]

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
rect m5 -$plate_margin -$plate_margin [expr {$span + $plate_margin}] [expr {$span + $plate_margin}]

# UNITS
for {set column 0} {$column < 4} {incr column} {
    for {set row 0} {$row < 4} {incr row} {
        unit_cap $column $row
    }
}

# VSS MESH
# The outer lines carry one column of TopVia1 down to the bottom plate, narrow enough for TopMetal1 to
# enclose each cut by 0.42 um.
for {set index 0} {$index <= 4} {incr index} {
    set middle [expr {$index * $pitch}]
    rect m6 [expr {$middle - $mesh_half}] -$mesh_half [expr {$middle + $mesh_half}] [expr {$span + $mesh_half}]
    rect m6 -$mesh_half [expr {$middle - $mesh_half}] [expr {$span + $mesh_half}] [expr {$middle + $mesh_half}]
}
foreach middle [list 0 $span] {
    rect via5 [expr {$middle - 0.4}] 1.0 [expr {$middle + 0.4}] [expr {$span - 1.0}]
    rect via5 1.0 [expr {$middle - 0.4}] [expr {$span - 1.0}] [expr {$middle + 0.4}]
}

# DUMMY TOP PLATES
# Every dummy meets the outer mesh line by one strap on each outer side, so the four active units see
# the same ring.
set outer_low [expr {[centre 0] - $plate_half}]
set outer_high [expr {[centre 3] + $plate_half}]
for {set index 0} {$index < 4} {incr index} {
    set low [expr {[centre $index] - $strap_half}]
    set high [expr {[centre $index] + $strap_half}]
    rect m6 $low $mesh_half $high $outer_low
    rect m6 $low $outer_high $high [expr {$span - $mesh_half}]
    rect m6 $mesh_half $low $outer_low $high
    rect m6 $outer_high $low [expr {$span - $mesh_half}] $high
}

# ACTIVE TOP PLATES
# C1 and C2 take one diagonal of the core, C3 and C4 the other. Each TopMetal2 route runs from its
# plate's centre straight out over the dummy beside it, so the four routes are mirror images.
set left_end [expr {-$plate_margin - $route_overhang}]
set right_end [expr {$span + $plate_margin + $route_overhang}]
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
label_at vss m6 0 [expr {2 * $pitch}]

gds write cap_quad
quit -noprompt
