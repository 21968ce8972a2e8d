package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas clock.tcl]
source [file join $root meas run_log.tcl]
set cases [file join $root tests cases]

source [file join $root tests waves.tcl]

test rising_edges_interpolated {a 1 MHz ramp crosses at known times} -body {
    set times {0 1e-6 2e-6 3e-6}
    set values {0 1.2 0 1.2}
    set edges [::clock_meas::rising_edges $times $values 0.6]
    list [llength $edges] [close_to [lindex $edges 0] 0.5e-6 1e-12] [close_to [lindex $edges 1] 2.5e-6 1e-12]
} -result {2 1 1}

test rising_edges_ignore_falling {a 30% duty clock gives its rising edges only} -body {
    lassign [square_wave {1e-6 2e-6 3e-6 4e-6} 0.3 1.2] times values
    set edges [::clock_meas::rising_edges $times $values 0.6]
    set spans [::clock_meas::periods $edges]
    list [llength $edges] [close_to [lindex $spans 0] 1e-6 1e-9] [close_to [lindex $edges 0] 1e-6 10e-9]
} -result {4 1 1}

test window_error_factor_two {a clock twice the reference reads +100%} -body {
    set edges [edges_from_periods 0 [lrepeat 20 0.5e-6]]
    close_to [::clock_meas::window_error $edges 0 10 1e-6] 100.0 1e-6
} -result 1

test window_error_sign {a slow clock reads a negative error} -body {
    set edges [edges_from_periods 0 [lrepeat 10 1.01e-6]]
    close_to [::clock_meas::window_error $edges 0 10 1e-6] [expr {(1/1.01 - 1) * 100}] 1e-6
} -result 1

test window_error_ten_periods {the tenth period counts: nine exact and one 10% long read -0.99%} -body {
    set edges [edges_from_periods 0 [concat [lrepeat 9 1e-6] {1.1e-6} [lrepeat 5 1e-6]]]
    close_to [::clock_meas::window_error $edges 0 10 1e-6] [expr {(1/1.01 - 1) * 100}] 1e-9
} -result 1

test periods_from_short {fewer periods than asked for fail} -body {
    ::clock_meas::window_error [edges_from_periods 0 [lrepeat 5 1e-6]] 0 10 1e-6
} -returnCodes error -match glob -result {fewer than 10 whole periods*}

test overshoot_from_slow {a clock 10% slow that swings 2% fast, then settles, overshoots 2%} -body {
    set edges [edges_from_periods 0 [concat [lrepeat 5 1.1e-6] [lrepeat 3 [expr {1e-6 / 1.02}]] [lrepeat 5 1e-6]]]
    close_to [::clock_meas::overshoot $edges 0 20e-6 1e-6] 2.0 1e-9
} -result 1

test overshoot_from_fast {a clock 20% fast that swings 1% then 3% slow overshoots 3%} -body {
    set edges [edges_from_periods 0 [concat [lrepeat 5 [expr {1e-6 / 1.2}]] [list [expr {1e-6 / 0.99}] [expr {1e-6 / 0.97}]] [lrepeat 5 1e-6]]]
    close_to [::clock_meas::overshoot $edges 0 20e-6 1e-6] 3.0 1e-9
} -result 1

test overshoot_none {a clock that settles from one side does not overshoot} -body {
    set edges [edges_from_periods 0 [concat [lrepeat 5 1.1e-6] [lrepeat 5 1.01e-6] [lrepeat 5 1e-6]]]
    ::clock_meas::overshoot $edges 0 20e-6 1e-6
} -result 0.0

test overshoot_no_periods {a flat clock fails} -body {
    ::clock_meas::overshoot {1e-6} 0 20e-6 1e-6
} -returnCodes error -match glob -result {fewer than two*}

test lock_time_known {periods 10% long for 10 cycles, then exact} -body {
    set edges [edges_from_periods 20e-6 [concat [lrepeat 10 1.1e-6] [lrepeat 30 1e-6]]]
    close_to [::clock_meas::lock_time $edges 20e-6 80e-6 1e-6 0.01] 11e-6 1e-12
} -result 1

test lock_time_not_settled {a last period out of tolerance gives -1} -body {
    set edges [edges_from_periods 0 [concat [lrepeat 10 1e-6] {1.05e-6}]]
    ::clock_meas::lock_time $edges 0 20e-6 1e-6 0.01
} -result -1

test lock_time_late_miss {a miss late in the burst moves the lock time after it} -body {
    set edges [edges_from_periods 0 [concat [lrepeat 10 1e-6] {1.02e-6} [lrepeat 5 1e-6]]]
    close_to [::clock_meas::lock_time $edges 0 20e-6 1e-6 0.01] 11.02e-6 1e-12
} -result 1

test ripple_both_orders {the peak-to-peak spread does not depend on order} -body {
    set forward [edges_from_periods 0 {1.0e-6 1.02e-6 0.99e-6}]
    set backward [edges_from_periods 0 {0.99e-6 1.02e-6 1.0e-6}]
    list [close_to [::clock_meas::window_ripple $forward 0 3 1e-6] 3.0 1e-6] \
         [close_to [::clock_meas::window_ripple $backward 0 3 1e-6] 3.0 1e-6]
} -result {1 1}

test worst_error_both_orders {the worst single period wins in either order, with its sign} -body {
    set forward [edges_from_periods 0 {1.0e-6 0.98e-6 1.01e-6}]
    set backward [edges_from_periods 0 {1.01e-6 0.98e-6 1.0e-6}]
    set expected [expr {(1/0.98 - 1) * 100}]
    list [close_to [::clock_meas::worst_error $forward 0 5e-6 1e-6] $expected 1e-6] \
         [close_to [::clock_meas::worst_error $backward 0 5e-6 1e-6] $expected 1e-6]
} -result {1 1}

test worst_error_slow_sign {a slow period reads negative} -body {
    set edges [edges_from_periods 0 {1.0e-6 1.03e-6}]
    expr {[::clock_meas::worst_error $edges 0 5e-6 1e-6] < -2.5}
} -result 1

# GARBLED AND MISSING INPUT
test read_missing {a missing waveform file fails} -body {
    ::clock_meas::read_waves [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*missing*}

test read_garbled_number {a field that is no number fails} -body {
    ::clock_meas::read_waves [file join $cases garbled_number.txt]
} -returnCodes error -match glob -result {*no number*}

test read_short_row {a row with a missing field fails} -body {
    ::clock_meas::read_waves [file join $cases short_row.txt]
} -returnCodes error -match glob -result {*fields*}

test read_header_only {a file with no data fails} -body {
    ::clock_meas::read_waves [file join $cases header_only.txt]
} -returnCodes error -match glob -result {*no data*}

test lock_time_no_edges {a flat clock fails} -body {
    ::clock_meas::lock_time {} 0 1e-5 1e-6 0.01
} -returnCodes error -match glob -result {*fewer than two*}

test run_log_garbled {a figure that is no number fails} -body {
    run_log_figure [file join $cases garbled_log.txt] function_ok
} -returnCodes error -match glob -result {*no number*}

test run_log_absent {a figure that is not printed fails} -body {
    run_log_figure [file join $cases garbled_log.txt] bias_ok
} -returnCodes error -match glob -result {*no number*}

test run_log_known {a printed figure is read} -body {
    run_log_figure [file join $cases garbled_log.txt] lock_time_us
} -result 12.5

# WHOLE POST SCRIPTS ON WRITTEN RUNS
# The loop's analog nodes are breakpoint lists in start, keyed loop_en, v3, v4, vh and
# window. By default loop_en rises 4.2 us after the first reference edge, the first
# window spans 5 to 5.5 us after it, V3 and V4 sit at 0.2 V and Vh at 0.6 V.
proc write_run {folder clock_edges reference_edges lock_rise {hold_rise {}} {steps {}} {start {}}} {
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel "bias_ok = 1"
    close $channel
    lassign [square_wave $clock_edges 0.5 1.2] clock_times clock
    lassign [square_wave $reference_edges 0.5 1.2] reference_times reference
    set first [lindex $reference_edges 0]
    set enable [expr {$first + 4.2e-6}]
    set nodes [dict create \
        loop_en [list [list 0 [expr {$enable - 1e-9}] [expr {$enable + 1e-9}]] {0 0 1.2}] \
        v3 {{0} {0.2}} v4 {{0} {0.2}} vh {{0} {0.6}} \
        window [list [list 0 [expr {$first + 5e-6 - 1e-9}] [expr {$first + 5e-6 + 1e-9}] \
            [expr {$first + 5.5e-6 - 1e-9}] [expr {$first + 5.5e-6 + 1e-9}]] {0 0 1.2 1.2 0}]]
    set nodes [dict merge $nodes $start]
    set marks [concat $lock_rise $hold_rise $steps]
    foreach mark $marks {
        lappend extra [expr {$mark - 1e-9}] [expr {$mark + 1e-9}]
    }
    dict for {name wave} $nodes {
        lappend extra {*}[lindex $wave 0]
    }
    set times [lsort -real -unique [concat $clock_times $reference_times $extra]]
    set rows {}
    foreach time $times {
        set value [level_at $clock_times $clock $time]
        set ref [level_at $reference_times $reference $time]
        set lock [expr {$time >= $lock_rise ? 1.2 : 0.0}]
        set hold [expr {$hold_rise ne "" && $time >= $hold_rise ? 1.2 : 0.0}]
        set supply 1.2
        foreach {up down} $steps {
            if {$time >= $up && $time < $down} {
                set supply 1.23
            }
        }
        set row "$time $value $ref $lock $hold $supply"
        foreach name {loop_en v3 v4 vh window} {
            append row " " [level_at {*}[dict get $nodes $name] $time]
        }
        lappend rows $row
    }
    foreach name {lock_wave.txt hold_wave.txt} {
        set channel [open [file join $folder $name] w]
        puts $channel " time clk ref lock hold supply loop_en v3 v4 vh window"
        puts $channel [join $rows "\n"]
        close $channel
    }
}

proc run_post {script folder} {
    set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 tclsh [file join $::root meas $script] 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    regexp -line "^$name = (\\S+)" $output -> value
    return $value
}

test lock_post_known {a clock 5% slow for 8 us, then exact, locks 8.4 us after the first edge} -body {
    set folder [makeDirectory lock_known]
    set reference [edges_from_periods 2e-6 [lrepeat 30 1e-6]]
    set clock [edges_from_periods 2.4e-6 [concat [lrepeat 8 1.05e-6] [lrepeat 25 1e-6]]]
    write_run $folder $clock $reference 20e-6
    lassign [run_post lock_figures.tcl $folder] code output
    list $code [figure $output function_ok] [close_to [figure $output lock_time_us] 8.8 0.02] \
         [close_to [figure $output locked_error_pct] 0 0.01]
} -result {0 1 1 1}

test lock_post_late_phase {a clock 0.4% slow whose edge falls just before the last 10 reference cycles still gives its locked error} -body {
    set folder [makeDirectory lock_late_phase]
    set reference [edges_from_periods 2e-6 [lrepeat 30 1e-6]]
    set clock {}
    for {set index -19} {$index <= 10} {incr index} {
        lappend clock [expr {21.98e-6 + $index * 1.004e-6}]
    }
    write_run $folder $clock $reference 20e-6
    lassign [run_post lock_figures.tcl $folder] code output
    list $code [close_to [figure $output locked_error_pct] [expr {(1 - 1 / 1.004) * 100}] 0.002]
} -result {0 1}

test lock_post_slow_clock {a clock 2% slow never locks and fails its function} -body {
    set folder [makeDirectory lock_slow]
    set reference [edges_from_periods 2e-6 [lrepeat 30 1e-6]]
    set clock [edges_from_periods 2.4e-6 [lrepeat 30 1.02e-6]]
    write_run $folder $clock $reference 20e-6
    lassign [run_post lock_figures.tcl $folder] code output
    list $code [figure $output function_ok] [close_to [figure $output locked_error_pct] 1.96 0.02]
} -result {0 0 1}

test lock_post_start {a preset 4 mV off at the first edge, V4 dipping to -30 mV and a first window that raises Vh 5 mV on a fast clock} -body {
    set folder [makeDirectory lock_start]
    set reference [edges_from_periods 2e-6 [lrepeat 30 1e-6]]
    set clock [edges_from_periods 2.4e-6 [concat [lrepeat 8 [expr {1e-6 / 1.05}]] [lrepeat 25 1e-6]]]
    set start [dict create \
        vh {{0 2e-6 6e-6 7e-6 7.5e-6} {0.5 0.596 0.6 0.6 0.605}} \
        v4 {{0 6.3e-6 6.5e-6 7e-6} {0.0 0.0 -0.03 0.1}}]
    write_run $folder $clock $reference 20e-6 {} {} $start
    lassign [run_post lock_figures.tcl $folder] code output
    list $code [close_to [figure $output preset_error_mv] 4.0 0.1] [close_to [figure $output preset_error_signed_mv] -4.0 0.1] \
         [close_to [figure $output v34_min_mv] -30 0.5] [close_to [figure $output first_window_step_mv] 5.0 0.1] \
         [close_to [figure $output first_window_error_pct] 5.0 0.01] [figure $output first_window_toward] \
         [close_to [figure $output enable_us] 6.2 0.01] \
         [close_to [figure $output lock_time_enable_us] [expr {[figure $output lock_time_us] - 4.2}] 0.002]
} -result {0 1 1 1 1 1 1 1 1}

test lock_post_window_away {a first window that lowers Vh on a fast clock pushes away} -body {
    set folder [makeDirectory lock_away]
    set reference [edges_from_periods 2e-6 [lrepeat 30 1e-6]]
    set clock [edges_from_periods 2.4e-6 [concat [lrepeat 8 [expr {1e-6 / 1.05}]] [lrepeat 25 1e-6]]]
    write_run $folder $clock $reference 20e-6 {} {} [dict create vh {{0 7e-6 7.5e-6} {0.6 0.6 0.59}}]
    lassign [run_post lock_figures.tcl $folder] code output
    list $code [figure $output first_window_toward] [close_to [figure $output first_window_step_mv] -10.0 0.1]
} -result {0 0 1}

test lock_post_no_enable {a run in which loop_en never rises fails} -body {
    set folder [makeDirectory lock_no_enable]
    set reference [edges_from_periods 2e-6 [lrepeat 30 1e-6]]
    set clock [edges_from_periods 2.4e-6 [lrepeat 30 1e-6]]
    write_run $folder $clock $reference 20e-6 {} {} [dict create loop_en {{0} {0}}]
    lindex [run_post lock_figures.tcl $folder] 0
} -result 1

test mean_phase_known {clock edges 0.3 us after each reference edge read 0.3, whatever came before} -body {
    set reference [edges_from_periods 2e-6 [lrepeat 10 1e-6]]
    set clock [edges_from_periods 1.05e-6 [concat {1.25e-6} [lrepeat 12 1e-6]]]
    close_to [::clock_meas::mean_phase $clock $reference 1e-6] 0.3 1e-9
} -result 1

test mean_phase_late {clock edges 0.9 us after reference edges read 0.9, not -0.1} -body {
    set reference [edges_from_periods 2e-6 [lrepeat 10 1e-6]]
    set clock [edges_from_periods 2.9e-6 [lrepeat 12 1e-6]]
    close_to [::clock_meas::mean_phase $clock $reference 1e-6] 0.9 1e-9
} -result 1

test mean_phase_no_clock {a reference edge after the last clock edge fails} -body {
    ::clock_meas::mean_phase {1e-6 2e-6} {1.5e-6 2.5e-6} 1e-6
} -returnCodes error -match glob -result {*no clock edge*}

test first_pulse_open {a pulse still high at the end of the run is no whole pulse} -body {
    ::clock_meas::first_pulse {0 1e-6 2e-6 3e-6} {0 0 1.2 1.2} 0.6 0
} -returnCodes error -match glob -result {no whole pulse*}

test lowest_after_known {the lowest sample after a time ignores a lower one before it} -body {
    ::clock_meas::lowest_after {0 1e-6 2e-6 3e-6} {-0.3 0.1 -0.02 0.05} 0.5e-6
} -result -0.02

test lock_post_no_window {a run in which the window never opens fails} -body {
    set folder [makeDirectory lock_no_window]
    set reference [edges_from_periods 2e-6 [lrepeat 30 1e-6]]
    set clock [edges_from_periods 2.4e-6 [lrepeat 30 1e-6]]
    write_run $folder $clock $reference 20e-6 {} {} [dict create window {{0} {0}}]
    lindex [run_post lock_figures.tcl $folder] 0
} -result 1

test lock_post_missing_wave {a run without its waveform fails} -body {
    set folder [makeDirectory lock_empty]
    lindex [run_post lock_figures.tcl $folder] 0
} -result 1

test hold_post_known {a clock that drifts 0.5% in hold and 0.3% for a supply step} -body {
    set folder [makeDirectory hold_known]
    set reference [edges_from_periods 2e-6 [lrepeat 20 1e-6]]
    set clock [edges_from_periods 2.3e-6 [concat [lrepeat 30 1e-6] [lrepeat 60 1.005e-6] [lrepeat 20 1.003e-6]]]
    write_run $folder $clock $reference 15e-6 23e-6 {95e-6 105e-6}
    lassign [run_post hold_figures.tcl $folder] code output
    list $code [close_to [figure $output hold_error_pct] [expr {(1 - 1/1.005) * 100}] 0.01] \
         [expr {[figure $output supply_step_pct] >= 0}]
} -result {0 1 1}

test hold_post_step {a 0.4% period change during a supply step reads 0.4%} -body {
    set folder [makeDirectory hold_step]
    set reference [edges_from_periods 2e-6 [lrepeat 20 1e-6]]
    set clock [edges_from_periods 3e-6 [concat [lrepeat 92 1e-6] [lrepeat 10 1.004e-6] [lrepeat 12 1e-6]]]
    write_run $folder $clock $reference 15e-6 23e-6 {95e-6 105e-6}
    lassign [run_post hold_figures.tcl $folder] code output
    list $code [close_to [figure $output supply_step_pct] 0.4 0.002] [close_to [figure $output hold_error_pct] 0 1e-6]
} -result {0 1 1}

test hold_post_step_in_hold {a supply step inside the 50 us of hold fails} -body {
    set folder [makeDirectory hold_early_step]
    set reference [edges_from_periods 2e-6 [lrepeat 20 1e-6]]
    set clock [edges_from_periods 3e-6 [lrepeat 110 1e-6]]
    write_run $folder $clock $reference 15e-6 23e-6 {60e-6 70e-6}
    lindex [run_post hold_figures.tcl $folder] 0
} -result 1

test hold_post_no_freeze {a run in which hold never rises fails} -body {
    set folder [makeDirectory hold_none]
    set reference [edges_from_periods 2e-6 [lrepeat 20 1e-6]]
    set clock [edges_from_periods 3e-6 [lrepeat 110 1e-6]]
    write_run $folder $clock $reference 15e-6 {} {95e-6 105e-6}
    lindex [run_post hold_figures.tcl $folder] 0
} -result 1

cleanupTests
