source [file join [file dirname [info script]] draw.tcl]

# PLACEMENT
# Seven columns on a 4 um pitch, each a mirror device (w/8) above its cascode (8/1). The outer two are
# dummies as wide as the output units beside them. The output (o) and reference (r) units interleave, so both sets share one centroid. The itvc
# bus runs 1.1 um below the ib bus, since the ramp on itvc couples into the mirror gates.
set pitch 4.0
set columns {dummy o r o r o dummy}
set mirror_w {dummy 2.15 o 2.15 r 2.0}
set cascode_y 8.0
set mirror_y 18.47
set rail_y 23.6
set om_bus 12.6
set rm_bus 13.4
set ib_bus 2.2
set itvc_bus 0.6
set gate_line 3.15
set left -2.0
set right [expr {6 * $pitch + 2.0}]
set ib_drop [expr {3.5 * $pitch}]

load tvc_source -silent
tech unlock *
snap internal

# N-WELL AND TAPS
rect nwell $left 3.4 $right 24.3
rect nsd -1.5 23.4 [expr {$right - 0.5}] 23.8
rect nsc -1.4 23.45 [expr {$right - 0.6}] 23.75
rect m1 -1.5 23.3 [expr {$right - 0.5}] 23.9
rect psd -1.5 -1.2 [expr {$right - 0.5}] -0.8
rect psc -1.4 -1.15 [expr {$right - 0.6}] -0.85
rect m1 -1.5 -1.3 [expr {$right - 0.5}] -0.7

# DEVICES
set index 0
foreach role $columns {
    set x [expr {$index * $pitch}]
    lassign [mos p 1 $x $mirror_y [dict get $mirror_w $role] 8.0 -1] mirror_drain mirror_source mirror_pad
    set pad_x [lindex $mirror_pad 0]
    lassign [mos p 0 $x $cascode_y 8.0 1.0 -1] cascode_source cascode_drain cascode_pad
    set mid_x [lindex $cascode_source 0]
    set drain_x [lindex $cascode_drain 0]

    # Mirror source up to the rail, mirror drain down to the cascode source.
    rect m1 [expr {$x - 1.0}] 22.5 [expr {$x + 1.0}] $rail_y
    rect m1 [expr {$mid_x - 0.15}] $cascode_y [expr {$mid_x + 0.15}] [expr {$mirror_y - 4.07}]

    if {$role eq "dummy"} {
        # Gate, source and drain of a dummy all sit on vdd through one metal2 riser.
        rect m1 [expr {$x - 0.87}] [expr {$cascode_y - 4.445}] [expr {$x + 0.87}] [expr {$cascode_y + 4.0}]
        rect m1 [expr {$pad_x - 0.15}] [expr {$mirror_y - 0.15}] [expr {$mid_x + 0.2}] [expr {$mirror_y + 0.15}]
        via_stack $mid_x $cascode_y 1 2
        via_stack $mid_x $mirror_y 1 2
        via_stack $mid_x $rail_y 1 2
        rect m2 [expr {$mid_x - 0.2}] [expr {$cascode_y - 0.2}] [expr {$mid_x + 0.2}] [expr {$rail_y + 0.2}]
    } else {
        # Cascode gate pad down to the gate line.
        rect m1 [expr {$x - 0.15}] [expr {$gate_line - 0.15}] [expr {$x + 0.15}] [expr {$cascode_y - 4.145}]

        # Mid node to its bus, cascode drain down to its bus.
        set mid_bus [expr {$role eq "o" ? $om_bus : $rm_bus}]
        set drain_bus [expr {$role eq "o" ? $itvc_bus : $ib_bus}]
        via_stack $mid_x $mid_bus 1 3
        via_stack $drain_x $cascode_y 1 2
        via_stack $drain_x $drain_bus 2 3
        rect m2 [expr {$drain_x - 0.2}] [expr {$drain_bus - 0.2}] [expr {$drain_x + 0.2}] [expr {$cascode_y + 0.2}]
        lappend mid_taps($role) $mid_x
        lappend pads $pad_x
        lappend drain_taps($role) $drain_x
    }
    incr index
}

# GATE LINES
# Every mirror gate pad lies on one metal1 line across the device centres, every cascode pad on a
# second line below the cascodes. One metal2 drop between the middle columns ties both to ib.
rect m1 [expr {[lindex $pads 0] - 0.15}] [expr {$mirror_y - 0.15}] [expr {[lindex $pads end] + 0.15}] [expr {$mirror_y + 0.15}]
rect m1 [expr {$pitch - 0.5}] [expr {$gate_line - 0.15}] [expr {5 * $pitch + 0.5}] [expr {$gate_line + 0.15}]
via_stack $ib_drop $mirror_y 1 2
via_stack $ib_drop $gate_line 1 2
via_stack $ib_drop $ib_bus 2 3
rect m2 [expr {$ib_drop - 0.2}] [expr {$ib_bus - 0.2}] [expr {$ib_drop + 0.2}] [expr {$mirror_y + 0.2}]

# BUSES
proc bus {y from to} {
    rect m3 [expr {$from - 0.25}] [expr {$y - 0.25}] [expr {$to + 0.25}] [expr {$y + 0.25}]
}
bus $om_bus [lindex $mid_taps(o) 0] [lindex $mid_taps(o) end]
bus $rm_bus [lindex $mid_taps(r) 0] [lindex $mid_taps(r) end]
bus $itvc_bus [lindex $drain_taps(o) 0] [lindex $drain_taps(o) end]
bus $ib_bus [lindex $drain_taps(r) 0] [lindex $drain_taps(r) end]

# PORTS
label_at vdd m1 0.0 $rail_y
label_at vss m1 0.0 -1.0
label_at ib m3 [lindex $drain_taps(r) 0] $ib_bus
label_at itvc m3 [lindex $drain_taps(o) 0] $itvc_bus

gds write tvc_source
quit -noprompt
