source [file join [file dirname [info script]] draw.tcl]

# DEVICES
# One row of two equal periods: the C1 and C3 switches, then their C2 and C4 twins in the same order.
# Each entry is kind, w, l, drain, gate, source, with the source on the left, and the distance from
# gate to contacts. Neighbours face each other with the same net where they can. The share and
# steering switches keep their contacts 0.6 um off the gate, since coupling from C1 to C3 or to itvc
# shifts V3 against V4 by about 0.2% of a period for each fF.
# Magic gives the junction
# of a device whose source and drain share a net to the first such device it meets on that net, so the
# halves repeat rather than mirror. Each period opens with an NMOS and closes with a PMOS: a dummy and
# the dump PMOS in the first, the dump NMOS and a dummy in the second.
set half {
    n 0.15 0.13 clear1_mid clear1 vss 0.07
    n 0.15 0.13 c1 clear1 clear1_mid 0.07
    n 0.15 0.13 clear3_mid clear34 vss 0.07
    n 0.15 0.13 c3 clear34 clear3_mid 0.07
    n 0.15 0.13 c3 share1_b c3 0.07
    n 0.3 0.13 c1 share1 c3 0.6
    n 0.15 0.13 itvc chg1 c1 0.6
    p 0.15 0.13 c1 chg1_b itvc 0.6
    p 0.3 0.13 c3 share1_b c1 0.6
    p 0.15 0.13 c3 share1 c3 0.07
}
set first_ends {{n 0.15 0.13 vss vss vss 0.07} {p 0.15 0.13 itvc dump_b vss 0.07}}
set second_ends {{n 0.15 0.13 vss dump itvc 0.07} {p 0.15 0.13 vdd vdd vdd 0.07}}
set twins {c1 c2 c3 c4 chg1 chg2 chg1_b chg2_b share1 share2 share1_b share2_b clear1 clear2 clear1_mid clear2_mid
    clear3_mid clear4_mid}

# TRACKS
# Horizontal tracks, one net or one twin pair on each, above the row for the gates and below it for
# sources and drains. C3 and C4 hold the sample while C1, C2 and itvc ramp, so they alone leave the row
# upwards, on metal4 risers to a metal5 track. itvc goes down on metal4 to a metal5 track at the
# bottom, away from the metal2 risers of C1 and C2.
set gate_tracks {{c3 c4} vdd {chg1 chg2} {chg1_b chg2_b} {share1 share2} {share1_b share2_b} {clear1 clear2} clear34 dump dump_b}
set terminal_tracks {tap {c1 c2} {clear1_mid clear2_mid} {clear3_mid clear4_mid} itvc}
set raised {c3 c4 itvc}

# GEOMETRY
set row_y 0.0
set space 0.73
set well_space 1.13
set track_pitch 0.7
set first_gate_track 2.2
set first_terminal_track -1.1
set tap_top 1.57

proc track_rows {groups first step} {
    set rows {}
    set y $first
    foreach group $groups {
        foreach net $group {
            dict set rows $net $y
        }
        set y [expr {$y + $step}]
    }
    return $rows
}
set track_y [dict merge [track_rows $gate_tracks $first_gate_track $track_pitch] \
    [track_rows $terminal_tracks $first_terminal_track -$track_pitch]]
set tap_y [dict get $track_y tap]
set tap_low [expr {$tap_y - 0.22}]
set tap_high [expr {$tap_y + 0.22}]

load ifdd_core -silent
tech unlock *
snap internal

# PLACEMENT
proc twin_of {name} {
    global twins
    set at [lsearch -exact $twins $name]
    expr {$at < 0 ? $name : [lindex $twins [expr {$at ^ 1}]]}
}
set devices [lindex $first_ends 0]
lappend devices {*}$half {*}[lindex $first_ends 1] {*}[lindex $second_ends 0]
foreach {kind w l drain gate source reach} $half {
    lappend devices $kind $w $l [twin_of $drain] [twin_of $gate] [twin_of $source] $reach
}
lappend devices {*}[lindex $second_ends 1]

# Neighbouring diffusions stand 0.73 um apart, 1.13 um across a well edge.
set x 0.0
set previous ""
set extent 0.0
set terminals {}
set wells {}
foreach {kind w l drain gate source reach} $devices {
    set half_extent [expr {$l / 2.0 + $reach + 0.3}]
    if {$previous ne ""} {
        set x [expr {$x + $extent + $half_extent + ($kind eq $previous ? $space : $well_space)}]
    }
    set extent $half_extent
    if {$kind eq "p"} {
        if {$previous ne "p"} {
            lappend wells [expr {$x - $extent}] 0 {}
        }
        lset wells end-1 [expr {$x + $extent}]
        lset wells end [concat [lindex $wells end] $x]
    }
    set previous $kind
    lassign [mos $kind 0 $x $row_y $w $l 1 $reach] source_at drain_at pad_at

    # A dummy is one piece of metal1 from its contacts to its tap.
    if {$drain eq $gate && $gate eq $source} {
        set top [expr {[lindex $pad_at 1] + 0.15}]
        if {$drain eq "vss"} {
            rect m1 [expr {$x - $extent}] $tap_low [expr {$x + $extent}] $top
        } else {
            rect m1 [expr {$x - $extent}] -0.15 [expr {$x + $extent}] $tap_top
        }
        continue
    }
    lappend terminals $gate {*}$pad_at $source {*}$source_at $drain {*}$drain_at
}
set row_end $x

# WELLS AND TAPS
# A tap strip under the whole row holds the substrate at vss, and one above each PMOS group ties its
# well to vdd.
rect psd -0.6 $tap_low [expr {$row_end + 0.6}] $tap_high
rect psc -0.53 [expr {$tap_low + 0.07}] [expr {$row_end + 0.53}] [expr {$tap_high - 0.07}]
rect m1 -0.6 $tap_low [expr {$row_end + 0.6}] $tap_high
# The tap's riser stands between the first two gates of the group.
foreach {start end gates} $wells {
    rect nwell [expr {$start - 0.51}] [expr {$row_y - 0.56}] [expr {$end + 0.51}] 1.9
    rect nsd $start 1.13 $end $tap_top
    rect nsc [expr {$start + 0.07}] 1.2 [expr {$end - 0.07}] 1.5
    lappend terminals vdd [expr {([lindex $gates 0] + [lindex $gates 1]) / 2.0}] 1.35
}

# RISERS
# Each terminal reaches its track on its own metal2 riser, metal4 for a raised net, or drops onto the
# substrate tap if it is vss.
foreach {net x y} $terminals {
    if {$net eq "vss"} {
        via_stack $x $y 1 2 0.15
        via_stack $x $tap_y 1 2 0.15
        rect m2 [expr {$x - 0.1}] $tap_y [expr {$x + 0.1}] $y
        continue
    }
    if {![dict exists $track_y $net]} {
        error "the net $net has no track"
    }
    set end [dict get $track_y $net]
    set level [expr {$net in $raised ? 4 : 2}]
    if {$level > 2} {
        # Pads of 0.3 by 0.5 um meet the metal2 and metal3 area rule. They hang below the contact, clear
        # of the gate pad.
        for {set cut 1} {$cut < $level} {incr cut} {
            rect via$cut [expr {$x - 0.15}] [expr {$y - 0.35}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        }
    } else {
        via_stack $x $y 1 $level 0.15
    }
    via_stack $x $end $level [expr {$level + 1}] 0.15
    rect m$level [expr {$x - 0.1}] [expr {min($y, $end)}] [expr {$x + 0.1}] [expr {max($y, $end)}]
    dict lappend risers_of $net $x
}

# TRACKS AND PORTS
# A twin pair shares a row, one net over each period. A net without a twin spans the whole row, so
# both periods see the same tracks. Every track is at least 0.6 um long for the metal3 area rule.
foreach net [dict keys $risers_of] {
    set places [lsort -real [dict get $risers_of $net]]
    set y [dict get $track_y $net]
    set low [expr {[lindex $places 0] - 0.15}]
    set high [expr {max([lindex $places end] + 0.15, $low + 0.6)}]
    if {[lsearch -exact $twins $net] < 0} {
        set low -0.3
        set high [expr {$row_end + 0.3}]
    }
    set layer [expr {$net in $raised ? "m5" : "m3"}]
    rect $layer $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
    label_at $net $layer [lindex $places 0] $y
}
label_at vss m1 -0.3 $tap_y

gds write ifdd_core
quit -noprompt
