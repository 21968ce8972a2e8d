package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas clock.tcl]
source [file join $root model model.tcl]
set cases [file join $root tests cases]
set work [file join $root build tests model]
file mkdir $work
set program [::model::compile $work]

# The reference starts 4 us after rst_n, which the model releases at 6 us.
set first_edge 10e-6

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc trace_edges {path} {
    set channel [open $path r]
    set edges {}
    while {[gets $channel line] >= 0} {
        lappend edges [lindex $line 0]
    }
    close $channel
    return $edges
}

# Mean frequency error in percent over the clock periods that start inside a span.
proc span_error_pct {edges from to} {
    set kept [::clock_meas::edges_between $edges $from $to]
    set mean [expr {([lindex $kept end] - [lindex $kept 0]) / ([llength $kept] - 1)}]
    return [expr {(1e-6 / $mean - 1.0) * 100.0}]
}

# FRAME EQUATION
# A frame lasts two reference periods. The share into C3 has its pole at 1/2, and the window
# integrates while the next oscillator pulse runs, so a fraction a of each correction reaches that
# pulse. The error then follows z^2 - (3/2 - aL/2) z + (1/2 + (1 - a) L / 2) = 0. For small L the
# larger root, about 1 - L, barely depends on a (0.5 to 1).
proc frame_root {loop_gain fraction} {
    set b [expr {1.5 - $fraction * $loop_gain / 2.0}]
    set c [expr {0.5 + (1.0 - $fraction) * $loop_gain / 2.0}]
    return [expr {($b + sqrt($b * $b - 4.0 * $c)) / 2.0}]
}

test model_frame_root {the frame equation's root for L = 0.05 lies between 0.945 and 0.947} -body {
    list [close_to [frame_root 0.05 0.5] 0.9454 0.0005] [close_to [frame_root 0.05 1.0] 0.9470 0.0005]
} -result {1 1}

# DECAY OF A SMALL STEP
test model_decay_rate {a 2% step decays per frame at the root that L gives} -body {
    set trace [file join $work decay.txt]
    set figures [::model::run $program [file join $cases model_slow_loop.txt] \
        +preset_mhz=0.98 +burst_us=100 +trace=$trace]
    set edges [trace_edges $trace]

    # Least-squares slope of ln|error| over frames from 20 to 70 us after the first reference edge.
    set points {}
    foreach start [lrange $edges 0 end-2] stop [lrange $edges 2 end] {
        if {$start > $::first_edge + 20e-6 && $start < $::first_edge + 70e-6} {
            lappend points [list $start [expr {log(abs(2e-6 / ($stop - $start) - 1.0))}]]
        }
    }
    set count [llength $points]
    set sum_t 0.0
    set sum_y 0.0
    foreach point $points {
        set sum_t [expr {$sum_t + [lindex $point 0]}]
        set sum_y [expr {$sum_y + [lindex $point 1]}]
    }
    set mean_t [expr {$sum_t / $count}]
    set mean_y [expr {$sum_y / $count}]
    set numerator 0.0
    set denominator 0.0
    foreach point $points {
        set numerator [expr {$numerator + ([lindex $point 0] - $mean_t) * ([lindex $point 1] - $mean_y)}]
        set denominator [expr {$denominator + ([lindex $point 0] - $mean_t) ** 2}]
    }
    set measured [expr {exp($numerator / $denominator * 2e-6)}]
    set loop_gain [dict get $figures L]
    list [close_to $loop_gain 0.05 0.001] [close_to $measured [frame_root $loop_gain 0.75] 0.005] \
        [expr {abs($measured - [frame_root [expr {2 * $loop_gain}] 0.75]) > 0.02}]
} -result {1 1 1}

# SIGN OF THE CORRECTION
# The VCO's slope is negative, so the loop must raise a slow clock and slow a fast one. The small
# loop gain of the decay case keeps the clock close to its preset for the first frames, where a
# window can open before C4's first share.
proc error_after_start {preset} {
    set trace [file join $::work sign.txt]
    set figures [::model::run $::program [file join $::cases model_slow_loop.txt] +preset_mhz=$preset +trace=$trace]
    set edges [trace_edges $trace]
    set enable [expr {$::first_edge + [dict get $figures enable_us] * 1e-6}]
    list [span_error_pct $edges $::first_edge $enable] \
        [span_error_pct $edges [expr {$enable + 20e-6}] [expr {$enable + 24e-6}]]
}

test model_slow_clock_speeds_up {from 0.98 MHz the clock is faster 20 us after the loop starts} -body {
    lassign [error_after_start 0.98] before after
    list [close_to $before -2.0 0.05] [expr {$after > -1.8 && $after < -0.5}]
} -result {1 1}

test model_fast_clock_slows_down {from 1.02 MHz the clock is slower 20 us after the loop starts} -body {
    lassign [error_after_start 1.02] before after
    list [close_to $before 2.0 0.05] [expr {$after > 0.5 && $after < 1.8}]
} -result {1 1}

# START OF THE CLOCK
# While init is high the clock runs on the start edges of the parameter file, here every 0.5 us from
# 7 us. The loop starts well after 12.5 us.
test model_start_edges {the clock follows the start edges while init is high} -body {
    set trace [file join $work start.txt]
    ::model::run $program [file join $cases model_start_edges.txt] +trace=$trace
    set edges [::clock_meas::edges_between [trace_edges $trace] $::first_edge 12.6e-6]
    set worst 0.0
    foreach edge $edges expected {10.0e-6 10.5e-6 11.0e-6 11.5e-6 12.0e-6 12.5e-6} {
        set worst [expr {max($worst, abs($edge - $expected))}]
    }
    list [llength $edges] [expr {$worst < 1e-9}]
} -result {6 1}

# DUTY CYCLE
test model_duty_cycle {references of 38% and 63% duty give the same locked period} -body {
    set low [::model::run $program [file join $cases model_tt.txt] +duty=0.38]
    set high [::model::run $program [file join $cases model_tt.txt] +duty=0.63]
    set low_error [dict get $low locked_error_signed_pct]
    set high_error [dict get $high locked_error_signed_pct]
    list [expr {abs($low_error) < 0.02}] [expr {abs($high_error) < 0.02}] [close_to $low_error $high_error 0.01]
} -result {1 1 1}

# LOCK TIME
test model_lock_time_as_bench {the model's lock time is the one meas/clock.tcl finds on its clock edges} -body {
    set trace [file join $work lock.txt]
    set figures [::model::run $program [file join $cases model_tt.txt] +preset_mhz=0.8 +trace=$trace]
    set edges [trace_edges $trace]
    set bench [::clock_meas::lock_time $edges $::first_edge [expr {$::first_edge + 55e-6}] 1e-6 0.01]
    list [expr {$bench > 5e-6}] [close_to [dict get $figures lock_time_us] [expr {$bench * 1e6}] 0.002]
} -result {1 1}

# PARAMETER FILES
test model_missing_file {a parameter file that is not there stops the model} -body {
    ::model::run $program [file join $cases model_absent.txt]
} -returnCodes error -match glob -result {*cannot be read*}

test model_garbled_file {a value that is no number stops the model} -body {
    ::model::run $program [file join $cases model_garbled.txt]
} -returnCodes error -match glob -result {*line 2 of*is not*}

test model_incomplete_file {a file without gm stops the model} -body {
    ::model::run $program [file join $cases model_incomplete.txt]
} -returnCodes error -match glob -result {*gm_us missing*}

test model_no_start_edges {a file without the clock edges of the start stops the model} -body {
    ::model::run $program [file join $cases model_no_start.txt]
} -returnCodes error -match glob -result {*fewer than four clock edges*}

test model_unordered_start_edges {start edges out of order stop the model} -body {
    ::model::run $program [file join $cases model_edges_unordered.txt]
} -returnCodes error -match glob -result {*line 29 of*not in rising time*}

cleanupTests
