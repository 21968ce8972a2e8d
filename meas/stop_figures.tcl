set here [file dirname [file normalize [info script]]]
source [file join $here clock.tcl]
source [file join $here run_log.tcl]

set run_folder $env(SIGNOFF_DIR)
set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]
set waves [::clock_meas::read_waves [file join $run_folder stop_wave.txt]]
set times [dict get $waves time]
set end [lindex $times end]

# REFERENCE BURSTS
# A gap of more than 3 us between reference edges ends the first burst.
set reference_edges [::clock_meas::rising_edges $times [dict get $waves ref] $threshold]
set first_burst {}
set second_burst {}
set previous ""
foreach edge $reference_edges {
    if {$previous ne "" && $edge - $previous > 3e-6} {
        set second_burst [::clock_meas::edges_between $reference_edges $edge $end]
        break
    }
    lappend first_burst $edge
    set previous $edge
}
if {[llength $first_burst] < 12} {
    error "the reference shows [llength $first_burst] rising edges before it stops, fewer than 12"
}
set last_edge [lindex $first_burst end]
set last_period [expr {$last_edge - [lindex $first_burst end-1]}]

# The reference period is taken before the last period, which a case may cut short.
set reference_period [expr {([lindex $first_burst end-1] - [lindex $first_burst end-11]) / 10.0}]

# FREEZE
set freeze_edges [::clock_meas::rising_edges $times [dict get $waves hold] $threshold]
set freeze [lindex [::clock_meas::edges_between $freeze_edges $last_edge $end] 0]
if {$freeze eq ""} {
    error "hold is never asserted after the reference stops"
}
set hold_end [expr {[llength $second_burst] > 0 ? [lindex $second_burst 0] : $end}]
if {$hold_end < $freeze + 5e-6} {
    error "hold lasts less than 5 us"
}

# WINDOW AFTER THE LAST EDGE
# Time for which the integrator's window is open from the last reference edge to the
# end of hold: each held sample is meant to be integrated for one reference period at most.
set window_open 0.0
set previous_time ""
foreach time $times level [dict get $waves window] {
    if {$previous_time ne "" && $time > $last_edge && $previous_time < $hold_end && $previous_level > $threshold} {
        set window_open [expr {$window_open + min($time, $hold_end) - max($previous_time, $last_edge)}]
    }
    set previous_time $time
    set previous_level $level
}

# CONTROL VOLTAGE AND CLOCK IN HOLD
set vh [dict get $waves vh]
set vh_shift [expr {[wave_value_at $times $vh $hold_end] - [wave_value_at $times $vh $last_edge]}]
set clock_edges [::clock_meas::rising_edges $times [dict get $waves clk] $threshold]
set hold_error [::clock_meas::worst_error $clock_edges $last_edge $hold_end $reference_period]

puts [format "last_period_us = %.4f" [expr {$last_period * 1e6}]]
puts [format "freeze_us = %.3f" [expr {($freeze - $last_edge) * 1e6}]]
puts [format "window_after_stop_us = %.3f" [expr {$window_open * 1e6}]]
puts [format "vh_shift_mv = %.3f" [expr {$vh_shift * 1e3}]]
puts [format "hold_error_pct = %.4f" [expr {abs($hold_error)}]]
puts [format "hold_error_signed_pct = %.4f" $hold_error]

# RETURN OF THE REFERENCE
if {[llength $second_burst] > 0} {
    if {[llength $second_burst] < 4} {
        error "the reference returns for [llength $second_burst] edges, fewer than 4"
    }
    set resume_error [::clock_meas::worst_error $clock_edges [lindex $second_burst 0] $end $reference_period]
    puts [format "resume_error_pct = %.4f" [expr {abs($resume_error)}]]
    puts [format "resume_error_signed_pct = %.4f" $resume_error]
}
