# SIGNALS WITH KNOWN ANSWERS
# A square wave as breakpoints, with 2 ns edges centred on the given rising edges.
proc square_wave {edges duty high} {
    set times {0.0}
    set values {0.0}
    foreach edge $edges next [concat [lrange $edges 1 end] [expr {[lindex $edges end] + 1e-6}]] {
        set fall [expr {$edge + $duty * ($next - $edge)}]
        lappend times [expr {$edge - 1e-9}] [expr {$edge + 1e-9}] [expr {$fall - 1e-9}] [expr {$fall + 1e-9}]
        lappend values 0.0 $high $high 0.0
    }
    return [list $times $values]
}

# Level of a breakpoint wave at a time, by linear interpolation.
proc level_at {times values when} {
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $when} {
            if {$time == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($when - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $previous_value
}

proc edges_from_periods {start periods} {
    set edges [list $start]
    foreach period $periods {
        lappend edges [expr {[lindex $edges end] + $period}]
    }
    return $edges
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}
