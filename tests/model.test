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
# A frame lasts two reference periods. The share into C3 has its pole at 1 - beta, and the window
# integrates while the next oscillator pulse runs, so a fraction a of each correction reaches that
# pulse. The error then follows z^2 - (2 - beta - a beta L) z + (1 - beta + (1 - a) beta L) = 0. For
# small L the larger root, about 1 - L, barely depends on a (0.5 to 1) or on beta.
proc frame_root {loop_gain fraction {beta 0.5}} {
    set b [expr {2.0 - $beta - $fraction * $beta * $loop_gain}]
    set c [expr {1.0 - $beta + (1.0 - $fraction) * $beta * $loop_gain}]
    return [expr {($b + sqrt($b * $b - 4.0 * $c)) / 2.0}]
}

test model_frame_root {the frame equation's root for L = 0.05 lies between 0.945 and 0.947} -body {
    list [close_to [frame_root 0.05 0.5] 0.9454 0.0005] [close_to [frame_root 0.05 1.0] 0.9470 0.0005] \
        [close_to [frame_root 0.05 0.75 0.45] [frame_root 0.05 0.75] 0.002]
} -result {1 1 1}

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
# The VCO's slope is negative, so the loop must raise a slow clock and slow a fast one.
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

# TUNING LAG
# Two runs alike but for a lag of +1 and -1 us see the same Vh until their second window, so at the
# first clock edge after Vh moves their phases differ by 2 us times the change of f(Vh). From a slow
# preset f rises, so the leading clock is ahead. Vh still moves in the window, so the bounds take f at
# either run's edge.
proc line_mhz {vh} {
    expr {0.969 + ($vh - 0.596) * (0.557 - 0.969) / (0.85 - 0.596)}
}

test model_tuning_lag {a lead of 1 us puts the clock 2 us times the rise of f ahead of a lag of 1 us} -body {
    foreach name {lag lead} {
        set trace [file join $work $name.txt]
        ::model::run $program [file join $cases model_$name.txt] +preset_mhz=0.9 +trace=$trace
        set channel [open $trace r]
        set rows($name) [split [string trim [read $channel]] "\n"]
        close $channel
    }
    set preset [lindex $rows(lag) 0 1]
    set index 0
    while {abs([lindex $rows(lag) $index 1] - $preset) < 1e-3} {
        incr index
    }
    lassign [lindex $rows(lag) $index] lag_edge lag_vh
    lassign [lindex $rows(lead) $index] lead_edge lead_vh
    set f0 [line_mhz $preset]
    set from_lag [expr {2.0 * ([line_mhz $lag_vh] - $f0) / [line_mhz $lag_vh] * 1e-6}]
    set from_lead [expr {2.0 * ([line_mhz $lead_vh] - $f0) / [line_mhz $lead_vh] * 1e-6}]
    set low [expr {min($from_lag, $from_lead)}]
    set high [expr {max($from_lag, $from_lead)}]
    set ahead [expr {$lag_edge - $lead_edge}]
    list [expr {$low > 10e-9}] [expr {$ahead > 0.95 * $low && $ahead < 1.05 * $high}]
} -result {1 1}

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

test model_lock_time_from_enable {the lock time from loop_en is the one from the first reference edge less the enable delay} -body {
    set figures [::model::run $program [file join $cases model_tt.txt] +preset_mhz=0.8]
    set enable [dict get $figures enable_us]
    list [expr {$enable > 3.0 && $enable < 6.0}] \
        [close_to [dict get $figures lock_time_enable_us] [expr {[dict get $figures lock_time_us] - $enable}] 0.002]
} -result {1 1}

# LOOP GAIN
# L is taken at half of K Tref (0.195 V), and its ends over 0 to K Tref.
test model_loop_gain {the model prints L from gm at the middle of the common-mode range} -body {
    set flat [::model::run $program [file join $cases model_slow_loop.txt]]
    set falling [::model::run $program [file join $cases model_common_mode.txt]]
    list [close_to [dict get $flat L] 0.05 0.0005] [close_to [dict get $flat L_low] 0.05 0.0005] \
        [close_to [dict get $falling L] 0.05 0.0005] [close_to [dict get $falling L_low] 0.025 0.0005] \
        [close_to [dict get $falling L_high] 0.05 0.0005] [close_to [dict get $flat beta] 0.5 0.0001]
} -result {1 1 1 1 1 1}

# PARAMETER FILES
test model_missing_file {a parameter file that is not there stops the model} -body {
    ::model::run $program [file join $cases model_absent.txt]
} -returnCodes error -match glob -result {*cannot be read*}

test model_garbled_file {a value that is no number stops the model} -body {
    ::model::run $program [file join $cases model_garbled.txt]
} -returnCodes error -match glob -result {*line 2 of*is not*}

test model_incomplete_file {a file without the transconductor stops the model} -body {
    ::model::run $program [file join $cases model_incomplete.txt]
} -returnCodes error -match glob -result {*fewer than two transconductor points*}

test model_no_plate {a file without C3's plate stops the model} -body {
    ::model::run $program [file join $cases model_no_plate.txt]
} -returnCodes error -match glob -result {*plate capacitance*}

test model_short_point {a transconductor point without its tail current stops the model} -body {
    ::model::run $program [file join $cases model_short_point.txt]
} -returnCodes error -match glob -result {*line 22 of*needs*transconductor = cm gm tail*}

test model_unordered_points {transconductor points out of order stop the model} -body {
    ::model::run $program [file join $cases model_unordered_point.txt]
} -returnCodes error -match glob -result {*line 23 of*not in rising common mode*}

test model_no_lag {a file without the VCO lag stops the model} -body {
    ::model::run $program [file join $cases model_no_lag.txt]
} -returnCodes error -match glob -result {*vco_lag_us missing or beyond 2 us*}

test model_lag_beyond {a VCO lag of 3 us stops the model} -body {
    ::model::run $program [file join $cases model_lag_beyond.txt]
} -returnCodes error -match glob -result {*vco_lag_us missing or beyond 2 us*}

# BLOCK RUNS
proc block_logs {args} {
    set logs {}
    foreach name {tvc int share vco} {
        set log model_block_$name.log
        foreach {from to} $args {
            if {$log eq $from} {
                set log $to
            }
        }
        lappend logs [file join $::cases $log]
    }
    return $logs
}

test model_block_logs {the block runs' logs give a parameter file that the model runs on} -body {
    set blocks [::model::block_figures {*}[block_logs]]
    set parameters [file join $work block_parameters.txt]
    ::model::write_parameters $parameters [dict get $blocks figures] [dict get $blocks curves]
    set figures [::model::run $program $parameters]
    list [dict size [dict get $blocks figures]] [llength [dict get $blocks curves transconductor]] \
        [close_to [dict get $blocks figures c3_ff] 465.765 0.001] [close_to [dict get $figures beta] 0.4554 0.0005] \
        [close_to [dict get $figures gm_us] 1.690 0.002] [expr {[dict get $figures locked_error_pct] < 0.1}]
} -result {14 17 1 1 1 1}

test model_block_missing_plate {a plate log without C3 stops the bench} -body {
    ::model::block_figures {*}[block_logs model_block_share.log model_block_share_missing.log]
} -returnCodes error -match glob -result {*no number for c3_ff*}

test model_block_garbled_point {a transconductor point that is no number stops the bench} -body {
    ::model::block_figures {*}[block_logs model_block_int.log model_block_int_garbled.log]
} -returnCodes error -match glob -result {*holds 'transconductor_point 0.3 1.68277 108,04'*}

test model_block_short_point {a transconductor point without its tail current stops the bench} -body {
    ::model::block_figures {*}[block_logs model_block_int.log model_block_int_short.log]
} -returnCodes error -match glob -result {*transconductor curve holds '0.5 1.66318', not 3 numbers*}

test model_block_missing_log {a block run without a log stops the bench} -body {
    ::model::block_figures {*}[block_logs model_block_vco.log model_block_absent.log]
} -returnCodes error -match glob -result {*model_block_absent.log is missing*}

cleanupTests
