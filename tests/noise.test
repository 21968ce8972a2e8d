package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas noise.tcl]
set cases [file join $root tests cases]

proc close_to {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

# SPECTRA WITH KNOWN ANSWERS
# Frequencies on a log grid, points per decade, from one power of ten to another.
proc log_grid {first_decade last_decade points} {
    set frequencies {}
    for {set i [expr {$first_decade * $points}]} {$i <= $last_decade * $points} {incr i} {
        lappend frequencies [expr {10.0 ** ($i / double($points))}]
    }
    return $frequencies
}

proc constant {frequencies value} {
    lmap frequency $frequencies {set value}
}

proc write_spectrum {path names columns} {
    set channel [open $path w]
    puts $channel " frequency [join $names { }]"
    for {set index 0} {$index < [llength [lindex $columns 0]]} {incr index} {
        puts $channel " [join [lmap column $columns {format %.10e [lindex $column $index]}] { }]"
    }
    close $channel
}

set grid [log_grid 3 9 20]
set dense [log_grid 0 9 200]

# COMPARATOR
test comparator_flat {10 uV/rtHz flat at the output over a gain of 10 gives 1 uV/rtHz at the input, integrated from 10 kHz to 1 GHz, per edge over the slope, two edges} -body {
    set jitter [::noise_meas::comparator_jitter $grid [constant $grid 1e-5] [constant $grid 10.0] 0.5e6 10e3 1e-6]
    set expected [expr {sqrt(2.0) * 1e-6 * sqrt(1e9 - 1e4) / 0.5e6}]
    close_to $jitter $expected 1e-9
} -result 1

test comparator_slope {twice the slope halves the comparator's jitter} -body {
    set slow [::noise_meas::comparator_jitter $grid [constant $grid 1e-5] [constant $grid 10.0] 0.5e6 10e3 1e-6]
    set fast [::noise_meas::comparator_jitter $grid [constant $grid 1e-5] [constant $grid 10.0] 1e6 10e3 1e-6]
    close_to $fast [expr {$slow / 2.0}] 1e-9
} -result 1

test comparator_gain {twice the gain halves the input-referred noise, and the gain is read at the clock frequency} -body {
    set gains [lmap frequency $grid {expr {$frequency < 1e6 ? 100.0 : 20.0}}]
    set base [::noise_meas::comparator_jitter $grid [constant $grid 1e-5] [constant $grid 10.0] 0.5e6 10e3 1e-6]
    set doubled [::noise_meas::comparator_jitter $grid [constant $grid 1e-5] $gains 0.5e6 10e3 1e-6]
    close_to $doubled [expr {$base / 2.0}] 1e-9
} -result 1

test comparator_band {noise below the band's low end does not count} -body {
    set densities [lmap frequency $grid {expr {$frequency < 10e3 ? 1.0 : 1e-5}}]
    set jitter [::noise_meas::comparator_jitter $grid $densities [constant $grid 10.0] 0.5e6 10e3 1e-6]
    close_to $jitter [expr {sqrt(2.0) * 1e-6 * sqrt(1e9 - 1e4) / 0.5e6}] 1e-9
} -result 1

# RAMP CURRENT
test current_flat {a flat current noise S over one period T gives S sqrt(T/2) of charge} -body {
    set jitter [::noise_meas::current_jitter $dense [constant $dense 1e-12] 1.0 1e-6 100e-9]
    close_to $jitter [expr {1e-12 * sqrt(0.5e-6) / 100e-9}] 0.02
} -result 1

test current_halves {twice the ramp current halves the current's jitter, and twice the noise doubles it} -body {
    set base [::noise_meas::current_jitter $dense [constant $dense 1e-12] 1.0 1e-6 100e-9]
    set strong [::noise_meas::current_jitter $dense [constant $dense 1e-12] 1.0 1e-6 200e-9]
    set noisy [::noise_meas::current_jitter $dense [constant $dense 2e-12] 1.0 1e-6 100e-9]
    list [close_to $strong [expr {$base / 2.0}] 1e-9] [close_to $noisy [expr {$base * 2.0}] 1e-9]
} -result {1 1}

test current_period {a period four times as long gives twice the charge noise, a quarter of the jitter relative to the period} -body {
    set short [::noise_meas::current_jitter $dense [constant $dense 1e-12] 1.0 1e-6 100e-9]
    set long [::noise_meas::current_jitter $dense [constant $dense 1e-12] 1.0 4e-6 100e-9]
    close_to $long [expr {2.0 * $short}] 0.02
} -result 1

# RESET AND TOTAL
test reset_known {kT/C of 200 fF at 27 C is 143.9 uV, over 0.5 V/us for each of two ramps} -body {
    set jitter [::noise_meas::reset_jitter 27.0 0.5e6 100e-9]
    close_to $jitter [expr {sqrt(2.0) * 143.9e-6 / 0.5e6}] 1e-3
} -result 1

test total_power {terms of 3 and 4 add to 5 in power} -body {
    close_to [::noise_meas::total 3e-9 4e-9 0.0] 5e-9 1e-12
} -result 1

# RPPD
test rppd_known {10 kOhm at 27 C shows 12.87 nV/rtHz} -body {
    close_to [::noise_meas::check_rppd 12.87e-9 10e3 27.0] 1.0 1e-3
} -result 1

test rppd_silent {an rppd without noise voids the run} -body {
    ::noise_meas::check_rppd 0.0 10e3 27.0
} -returnCodes error -match glob -result {*not in the run*}

# FILES
test spectrum_missing {a missing noise file fails} -body {
    ::noise_meas::read_spectrum [file join $cases noise_absent.txt] current_density
} -returnCodes error -match glob -result {*missing*}

test spectrum_garbled {a noise file with a word among its numbers fails} -body {
    ::noise_meas::read_spectrum [file join $cases noise_garbled.txt] {onoise_spectrum comparator_gain}
} -returnCodes error -match glob -result {*no number*}

test spectrum_column {a noise file without the gain fails} -body {
    ::noise_meas::read_spectrum [file join $cases noise_no_gain.txt] {onoise_spectrum comparator_gain}
} -returnCodes error -match glob -result {*no column comparator_gain*}

test spectrum_nan {a density that ngspice wrote as nan fails} -body {
    ::noise_meas::comparator_jitter {1e3 1e4 1e5} {1e-5 nan 1e-5} {10 10 10} 0.5e6 1e3 1e-5
} -returnCodes error -match glob -result {*no positive number*}

test band_outside {a band that starts above the run's last frequency fails} -body {
    ::noise_meas::comparator_jitter {1e3 1e4 1e5} {1e-5 1e-5 1e-5} {10 10 10} 0.5e6 1e6 1e-5
} -returnCodes error -match glob -result {*outside*}

# POST SCRIPT ON A WRITTEN RUN
proc written_run {name log_lines} {
    set folder [makeDirectory $name]
    set channel [open [file join $folder run.log] w]
    puts $channel [join $log_lines "\n"]
    close $channel
    write_spectrum [file join $folder noise_comparator.txt] {onoise_spectrum comparator_gain} \
        [list $::grid [constant $::grid 1e-5] [constant $::grid 10.0]]
    write_spectrum [file join $folder noise_current.txt] current_density [list $::grid [constant $::grid 0.0]]
    return $folder
}

proc run_post {folder} {
    set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_TEMP=27 tclsh [file join $::root meas noise.tcl] 2>@1} output]
    return [list $code $output]
}

set good_log {
    "period_us = 1.0" "slope_v_per_us = 0.5" "ramp_current_na = 100"
    "rppd_check_ohm = 10000" "rppd_density = 1.287E-08"
}

test post_known {a written run reads the comparator and reset terms and their sum} -body {
    lassign [run_post [written_run noise_known $good_log]] code output
    regexp -line {^comparator_jitter_ps = (\S+)$} $output -> comparator
    regexp -line {^reset_jitter_ps = (\S+)$} $output -> reset
    regexp -line {^period_jitter_ps = (\S+)$} $output -> total
    set expected [expr {sqrt(2.0) * 1e-6 * sqrt(1e9 - 1e4) / 0.5e6 * 1e12}]
    list $code [close_to $comparator $expected 1e-3] [close_to $reset 407.0 2e-3] \
        [close_to $total [expr {hypot($expected, 407.0)}] 1e-3]
} -result {0 1 1 1}

test post_missing_figure {a run log without the ramp current fails} -body {
    lindex [run_post [written_run noise_no_current [lrange $good_log 0 1]]] 0
} -result 1

test post_missing_file {a run without its comparator noise fails} -body {
    set folder [written_run noise_no_file $good_log]
    file delete [file join $folder noise_comparator.txt]
    lindex [run_post $folder] 0
} -result 1

cleanupTests
