package provide peatagclock::clock 1.0

namespace eval ::clock_meas {
    namespace export read_waves rising_edges periods lock_time window_error window_ripple worst_error mean_period periods_from overshoot lowest_after first_pulse mean_phase
}

# WAVEFORM FILE
# ngspice wrdata with wr_singlescale and wr_vecnames: one header line of vector
# names, then one row of numbers for each time point.
proc ::clock_meas::read_waves {path} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path r]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2} {
        close $channel
        error "waveform file $path has no header of vector names"
    }
    foreach name $names {
        dict set waves $name {}
    }
    set line_number 1
    while {[gets $channel line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            close $channel
            error "line $line_number of $path has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                close $channel
                error "line $line_number of $path holds '$value', which is no number"
            }
            dict lappend waves $name $value
        }
    }
    close $channel
    if {$line_number < 3} {
        error "waveform file $path holds no data"
    }
    return $waves
}

# EDGES
# Rising crossings of the threshold, placed by linear interpolation.
proc ::clock_meas::rising_edges {times values threshold} {
    set edges {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous_value < $threshold && $value >= $threshold} {
            set fraction [expr {($threshold - $previous_value) / ($value - $previous_value)}]
            lappend edges [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $edges
}

proc ::clock_meas::periods {edges} {
    set result {}
    foreach first [lrange $edges 0 end-1] second [lrange $edges 1 end] {
        lappend result [expr {$second - $first}]
    }
    return $result
}

proc ::clock_meas::edges_between {edges from to} {
    set kept {}
    foreach edge $edges {
        if {$edge >= $from && $edge <= $to} {
            lappend kept $edge
        }
    }
    return $kept
}

proc ::clock_meas::mean_period {edges from to} {
    set kept [edges_between $edges $from $to]
    if {[llength $kept] < 2} {
        error "fewer than two edges between $from and $to"
    }
    return [expr {([lindex $kept end] - [lindex $kept 0]) / ([llength $kept] - 1)}]
}

# LOCK TIME
# Time from start to the first edge after which every period up to stop lies
# within tolerance (a fraction) of the reference period; -1 if the last period misses.
proc ::clock_meas::lock_time {edges start stop reference tolerance} {
    set kept [edges_between $edges $start $stop]
    if {[llength $kept] < 2} {
        error "fewer than two clock edges between $start and $stop"
    }
    set settled_index 0
    set index 0
    foreach period [periods $kept] {
        incr index
        if {abs($period / $reference - 1.0) > $tolerance} {
            set settled_index $index
        }
    }
    if {$settled_index == [llength $kept] - 1} {
        return -1
    }
    return [expr {[lindex $kept $settled_index] - $start}]
}

# LOCKED FIGURES
# Edges that bound a count of whole periods, from the first edge at or after a time.
proc ::clock_meas::periods_from {edges from count} {
    set kept {}
    foreach edge $edges {
        if {$edge >= $from} {
            lappend kept $edge
            if {[llength $kept] == $count + 1} {
                return $kept
            }
        }
    }
    error "fewer than $count whole periods after $from"
}

# Frequency error of the mean over a count of periods, in percent, signed.
proc ::clock_meas::window_error {edges from count reference} {
    set kept [periods_from $edges $from $count]
    set mean [expr {([lindex $kept end] - [lindex $kept 0]) / $count}]
    return [expr {($reference / $mean - 1.0) * 100.0}]
}

# Peak-to-peak period deviation over a count of periods, in percent of the reference.
proc ::clock_meas::window_ripple {edges from count reference} {
    set sorted [lsort -real [periods [periods_from $edges $from $count]]]
    return [expr {([lindex $sorted end] - [lindex $sorted 0]) / $reference * 100.0}]
}

# Largest frequency error of any single period, in percent, with its sign.
proc ::clock_meas::worst_error {edges from to reference} {
    set kept [edges_between $edges $from $to]
    set spans [periods $kept]
    if {[llength $spans] < 1} {
        error "no whole period between $from and $to"
    }
    set worst 0.0
    foreach period $spans {
        set error_pct [expr {($reference / $period - 1.0) * 100.0}]
        if {abs($error_pct) > abs($worst)} {
            set worst $error_pct
        }
    }
    return $worst
}

# OVERSHOOT
# Largest frequency error on the far side of the reference from where the clock
# started, in percent, once a period has crossed over; 0 if none crosses.
proc ::clock_meas::overshoot {edges from to reference} {
    set spans [periods [edges_between $edges $from $to]]
    if {[llength $spans] < 2} {
        error "fewer than two whole periods between $from and $to"
    }
    set start_sign [expr {[lindex $spans 0] < $reference ? 1.0 : -1.0}]
    set crossed 0
    set largest 0.0
    foreach period $spans {
        set error_pct [expr {($reference / $period - 1.0) * 100.0}]
        if {$error_pct * $start_sign < 0} {
            set crossed 1
        }
        if {$crossed && -$error_pct * $start_sign > $largest} {
            set largest [expr {-$error_pct * $start_sign}]
        }
    }
    return $largest
}

# START OF THE LOOP
# Lowest sample of a waveform at or after a time.
proc ::clock_meas::lowest_after {times values from} {
    set lowest ""
    foreach time $times value $values {
        if {$time >= $from && ($lowest eq "" || $value < $lowest)} {
            set lowest $value
        }
    }
    if {$lowest eq ""} {
        error "no sample at or after $from"
    }
    return $lowest
}

# Start and end of the first high pulse that begins at or after a time.
proc ::clock_meas::first_pulse {times values threshold from} {
    set start ""
    set previous [lindex $values 0]
    foreach time $times value $values {
        if {$start eq ""} {
            if {$time >= $from && $previous < $threshold && $value >= $threshold} {
                set start $time
            }
        } elseif {$value < $threshold} {
            return [list $start $time]
        }
        set previous $value
    }
    error "no whole pulse after $from"
}

# PHASE IN LOCK
# Mean delay from each reference edge to the next clock edge, as a fraction of the
# reference period.
proc ::clock_meas::mean_phase {clock_edges reference_edges reference} {
    set total 0.0
    set count 0
    foreach reference_edge $reference_edges {
        foreach clock_edge $clock_edges {
            if {$clock_edge >= $reference_edge} {
                set total [expr {$total + ($clock_edge - $reference_edge) / $reference}]
                incr count
                break
            }
        }
    }
    if {$count < [llength $reference_edges] || $count == 0} {
        error "a reference edge has no clock edge after it"
    }
    return [expr {$total / $count}]
}
