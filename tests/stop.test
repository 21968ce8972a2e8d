package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests waves.tcl]

# WRITTEN RUNS
# A window that is high from window_on to window_off and a control voltage that
# steps by vh_step at vh_at.
proc write_stop_run {folder clock reference hold_rise window_on window_off vh_step vh_at} {
    file mkdir $folder
    lassign [square_wave $clock 0.5 1.2] clock_times clock_levels
    lassign [square_wave $reference 0.5 1.2] reference_times reference_levels
    set marks {}
    foreach mark [list $hold_rise $window_on $window_off $vh_at] {
        lappend marks [expr {$mark - 1e-9}] [expr {$mark + 1e-9}]
    }
    set times [lsort -real -unique [concat $clock_times $reference_times $marks 100e-6]]
    set channel [open [file join $folder stop_wave.txt] w]
    puts $channel " time clk ref hold window vh"
    foreach time $times {
        set clk [level_at $clock_times $clock_levels $time]
        set ref [level_at $reference_times $reference_levels $time]
        set hold [expr {$time >= $hold_rise ? 1.2 : 0.0}]
        set window [expr {$time >= $window_on && $time < $window_off ? 1.2 : 0.0}]
        set vh [expr {$time >= $vh_at ? 0.6 + $vh_step : 0.6}]
        puts $channel "$time $clk $ref $hold $window $vh"
    }
    close $channel
}

proc run_post {folder} {
    set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 tclsh [file join $::root meas stop_figures.tcl] 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)" $output -> value]} {
        return ""
    }
    return $value
}

# CASES
test stop_runt_known {a 0.95 us last period, a window open 1.5 us and a 2 mV step read as such} -body {
    set folder [makeDirectory stop_runt]
    set reference [edges_from_periods 2e-6 [concat [lrepeat 20 1e-6] 0.95e-6]]
    set clock [edges_from_periods 2.3e-6 [concat [lrepeat 40 1e-6] [lrepeat 30 1.004e-6]]]
    write_stop_run $folder $clock $reference 30e-6 22.95e-6 24.45e-6 0.002 24e-6
    lassign [run_post $folder] code output
    list $code [close_to [figure $output last_period_us] 0.95 0.002] \
         [close_to [figure $output window_after_stop_us] 1.5 0.02] \
         [close_to [figure $output vh_shift_mv] 2.0 1e-6] \
         [close_to [figure $output hold_error_signed_pct] [expr {(1 / 1.004 - 1) * 100}] 0.002] \
         [figure $output resume_error_pct]
} -result {0 1 1 1 1 {}}

test stop_window_before_edge {a window that shuts before the last edge counts nothing} -body {
    set folder [makeDirectory stop_shut]
    set reference [edges_from_periods 2e-6 [lrepeat 20 1e-6]]
    set clock [edges_from_periods 2.3e-6 [lrepeat 70 1e-6]]
    write_stop_run $folder $clock $reference 30e-6 20e-6 21.5e-6 -0.003 23e-6
    lassign [run_post $folder] code output
    list $code [close_to [figure $output window_after_stop_us] 0 1e-9] [close_to [figure $output vh_shift_mv] -3.0 1e-6]
} -result {0 1 1}

test stop_resume {a reference that returns after 15 us, with the clock 2% fast after it} -body {
    set folder [makeDirectory stop_resume]
    set reference [concat [edges_from_periods 2e-6 [lrepeat 20 1e-6]] [edges_from_periods 37e-6 [lrepeat 10 1e-6]]]
    set clock [edges_from_periods 2.3e-6 [concat [lrepeat 36 1e-6] [lrepeat 30 0.98e-6]]]
    write_stop_run $folder $clock $reference 30e-6 0 0 0 0
    lassign [run_post $folder] code output
    list $code [close_to [figure $output hold_error_pct] 0 1e-6] \
         [close_to [figure $output resume_error_signed_pct] [expr {(1 / 0.98 - 1) * 100}] 0.01]
} -result {0 1 1}

test stop_no_freeze {a run in which hold never rises fails} -body {
    set folder [makeDirectory stop_no_freeze]
    set reference [edges_from_periods 2e-6 [lrepeat 20 1e-6]]
    set clock [edges_from_periods 2.3e-6 [lrepeat 70 1e-6]]
    write_stop_run $folder $clock $reference 1 0 0 0 0
    lindex [run_post $folder] 0
} -result 1

test stop_missing_wave {a run without its waveform fails} -body {
    set folder [makeDirectory stop_empty]
    lindex [run_post $folder] 0
} -result 1

test stop_garbled_wave {a waveform with a field that is no number fails} -body {
    set folder [makeDirectory stop_garbled]
    file copy -force [file join $root tests cases garbled_number.txt] [file join $folder stop_wave.txt]
    lindex [run_post $folder] 0
} -result 1

cleanupTests
