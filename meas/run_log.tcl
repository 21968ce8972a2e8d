package provide peatagclock::run_log 1.0

# A figure that the deck printed as "name = number" in its log; an error if absent.
proc run_log_figure {path name} {
    if {![file readable $path]} {
        error "run log $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set value ""
    foreach {match number} [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text] {
        set value $number
    }
    if {$value eq "" || ![string is double -strict $value]} {
        error "run log $path has no number for $name"
    }
    return $value
}

# Value of a sampled waveform at the first sample at or after a time.
proc wave_value_at {times values when} {
    foreach time $times value $values {
        if {$time >= $when} {
            return $value
        }
    }
    error "no sample at or after $when"
}
