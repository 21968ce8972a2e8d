namespace eval ::bench_log {}

# A count printed exactly once as "name = N" by the simulation.
proc ::bench_log::count {text name} {
    set values [regexp -all -inline -line "^$name = (.*)\$" $text]
    if {[llength $values] == 0} {
        error "the log gives no $name"
    }
    if {[llength $values] > 2} {
        error "the log gives $name more than once"
    }
    set value [string trim [lindex $values 1]]
    if {![string is integer -strict $value] || $value < 0} {
        error "$name reads '$value', which is no count"
    }
    return $value
}

# Every case of the bench ends with one line "case NAME: pass: ..." or "case NAME: FAIL: ...",
# and the bench's own "cases = N" must match them, so a bench cut short fails here.
proc ::bench_log::failed_cases {text} {
    set expected [count $text cases]
    set seen 0
    set failed {}
    foreach line [split $text \n] {
        if {![regexp {^case (\S+): (\S+):} $line -> name verdict]} {
            continue
        }
        incr seen
        if {$verdict eq "FAIL"} {
            lappend failed $name
        } elseif {$verdict ne "pass"} {
            error "case $name ends with '$verdict'"
        }
    }
    if {$seen != $expected} {
        error "the log shows $seen cases of the $expected the bench runs"
    }
    return $failed
}
