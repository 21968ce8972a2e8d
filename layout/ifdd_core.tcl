source [file join [file dirname [info script]] draw.tcl]

# DEVICES
# One row, mirrored about the centre device: the C1 and C3 switches on the left, their C2 and C4
# twins on the right at mirrored places. Each entry is kind, w, l, drain, gate, source, from the row's
# end towards the centre. A twin swaps source and drain, so every terminal lands at its mirrored place.
# The dump NMOS has no twin, so a dummy tied to vss stands in its mirrored place.
set half {
    n 0.15 0.13 vss dump itvc
    n 0.15 0.13 clear1_mid clear1 vss
    n 0.15 0.13 c1 clear1 clear1_mid
    n 0.15 0.13 clear3_mid clear34 vss
    n 0.15 0.13 c3 clear34 clear3_mid
    n 0.15 0.13 c3 share1_b c3
    n 0.3 0.13 c3 share1 c1
    n 0.15 0.13 c1 chg1 itvc
    p 0.15 0.13 c1 chg1_b itvc
    p 0.3 0.13 c3 share1_b c1
    p 0.15 0.13 c3 share1 c3
}
set centre {p 0.15 0.13 vss dump_b itvc}
set twins {c1 c2 c3 c4 chg1 chg2 chg1_b chg2_b share1 share2 share1_b share2_b clear1 clear2 clear1_mid clear2_mid
    clear3_mid clear4_mid}

# TRACKS
# Horizontal metal3 tracks, one net or one mirrored pair on each, gates above the row and sources and
# drains below it. The itvc track, which ramps, lies beside C1 and C2 and away from C3 and C4.
set gate_tracks {vdd {chg1 chg2} {chg1_b chg2_b} {share1 share2} {share1_b share2_b} {clear1 clear2} clear34 dump dump_b}
set terminal_tracks {{c3 c4} {clear3_mid clear4_mid} {c1 c2} itvc {clear1_mid clear2_mid}}

# GEOMETRY
set row_y 0.0
set pitch 1.6
set well_pitch 2.0
set centre_pitch 4.0
set track_pitch 0.7
set first_gate_track 2.2
set first_terminal_track -2.0
set tap_low -1.44
set tap_high -1.0

load ifdd_core -silent
tech unlock *
snap internal

# PLACEMENT
set devices [lrange $half 0 end]
lappend devices {*}$centre
set mirrored {}
for {set index [expr {[llength $half] - 6}]} {$index >= 0} {incr index -6} {
    lassign [lrange $half $index [expr {$index + 5}]] kind w l drain gate source
    set names [list $source $gate $drain]
    if {$gate eq "dump"} {
        set names {vss vss vss}
    }
    set twin_names {}
    foreach name $names {
        set at [lsearch -exact $twins $name]
        lappend twin_names [expr {$at < 0 ? $name : [lindex $twins [expr {$at ^ 1}]]}]
    }
    lappend mirrored $kind $w $l {*}$twin_names
}
lappend devices {*}$mirrored

# The centre device has its itvc side towards C3 and its vss side towards C4, so it stands further
# off its neighbours than the others do.
set x 0.0
set previous ""
set terminals {}
set wells {}
set slot 0
set centre_slot [expr {[llength $half] / 6}]
foreach {kind w l drain gate source} $devices {
    if {$slot == $centre_slot || $slot == $centre_slot + 1} {
        set x [expr {$x + $centre_pitch}]
    } elseif {$previous ne ""} {
        set x [expr {$x + ($kind eq $previous ? $pitch : $well_pitch)}]
    }
    incr slot
    if {$kind eq "p"} {
        if {$previous ne "p"} {
            lappend wells $x $x
        }
        lset wells end $x
    }
    set previous $kind
    lassign [mos $kind 0 $x $row_y $w $l 1] source_at drain_at pad_at

    if {$drain eq "vss" && $gate eq "vss" && $source eq "vss"} {
        # The dummy is metal1 from its pad down to the substrate tap.
        rect m1 [expr {$x - 0.435}] $tap_low [expr {$x + 0.435}] [expr {[lindex $pad_at 1] + 0.15}]
        continue
    }
    lappend terminals $gate {*}$pad_at up
    lappend terminals $source {*}$source_at down
    lappend terminals $drain {*}$drain_at down
}
set row_end $x

# WELLS AND TAPS
# A tap strip under the whole row holds the substrate at vss, and one above each PMOS group ties its well to vdd.
rect psd -0.6 [expr {$tap_low + 0.0}] [expr {$row_end + 0.6}] $tap_high
rect psc -0.53 [expr {$tap_low + 0.07}] [expr {$row_end + 0.53}] [expr {$tap_high - 0.07}]
set tap_y [expr {($tap_low + $tap_high) / 2.0}]
set vdd_taps {}
foreach {start end} $wells {
    rect nwell [expr {$start - 0.95}] [expr {$row_y - 0.56}] [expr {$end + 0.95}] 1.9
    rect nsd [expr {$start - 0.4}] 1.13 [expr {$end + 0.4}] 1.57
    rect nsc [expr {$start - 0.33}] 1.2 [expr {$end + 0.33}] 1.5
    set riser [expr {$start + $pitch / 2.0}]
    lappend terminals vdd $riser 1.35 up
}

# TRACK ROWS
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

# RISERS
# Each terminal reaches its track on its own metal2 riser, or drops onto the substrate tap if it is vss.
foreach {net x y direction} $terminals {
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
    via_stack $x $y 1 2 0.15
    via_stack $x $end 2 3 0.15
    rect m2 [expr {$x - 0.1}] [expr {min($y, $end)}] [expr {$x + 0.1}] [expr {max($y, $end)}]
    dict lappend reach $net $x
}

# TRACKS AND PORTS
# Each net's track runs between its outermost risers, and at least 0.6 um for the metal3 area rule. A
# mirrored pair shares a row, one net on each side. A net without a twin spans the row symmetrically,
# so that the dump NMOS at the left end leaves no track that only C1 or C3 sees.
set axis [expr {$row_end / 2.0}]
foreach net [dict keys $reach] {
    set places [lsort -real [dict get $reach $net]]
    set y [dict get $track_y $net]
    set low [expr {[lindex $places 0] - 0.15}]
    set high [expr {max([lindex $places end] + 0.15, $low + 0.6)}]
    if {[lsearch -exact $twins $net] < 0} {
        set low [expr {min($low, 2 * $axis - $high)}]
        set high [expr {2 * $axis - $low}]
    }
    rect m3 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
    label_at $net m3 [lindex $places 0] $y
}
label_at vss m1 -0.3 $tap_y

gds write ifdd_core
quit -noprompt
