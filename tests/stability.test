package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas stability.tcl]
source [file join $root tb tb_stability.tcl]
set cases [file join $root tests cases]

# LOOPS WITH KNOWN MARGINS
# T = A0 / ((1 + s/p1) (1 + s/p2) ...) on a log grid from 10 Hz to 10 GHz. A0 is set so that |T| = 1
# at the crossing frequency, where the margin is 180 degrees less the atan of each pole.
proc pole_loop {crossing poles {sign 1.0} {points 50}} {
    set gain 1.0
    foreach pole $poles {
        set gain [expr {$gain * hypot(1.0, $crossing / $pole)}]
    }
    set frequencies {}
    set reals {}
    set imags {}
    for {set i [expr {1 * $points}]} {$i <= 10 * $points} {incr i} {
        set frequency [expr {10.0 ** ($i / double($points))}]
        set real [expr {$sign * $gain}]
        set imag 0.0
        foreach pole $poles {
            set ratio [expr {$frequency / $pole}]
            set denominator [expr {1.0 + $ratio * $ratio}]
            set next_real [expr {($real + $imag * $ratio) / $denominator}]
            set imag [expr {($imag - $real * $ratio) / $denominator}]
            set real $next_real
        }
        lappend frequencies $frequency
        lappend reals $real
        lappend imags $imag
    }
    return [list $frequencies $reals $imags]
}

proc expected_margin {crossing poles} {
    set margin 180.0
    foreach pole $poles {
        set margin [expr {$margin - atan($crossing / $pole) * 180.0 / acos(-1.0)}]
    }
    return $margin
}

proc write_loop {path loop} {
    lassign $loop frequencies reals imags
    set channel [open $path w]
    puts $channel " frequency loop_real loop_imag"
    foreach frequency $frequencies real $reals imag $imags {
        puts $channel [format " %.10e %.10e %.10e" $frequency $real $imag]
    }
    close $channel
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test two_pole_margin {second pole at the crossing: 180 - atan(1000) - 45 = 45.06 degrees at 1 MHz} -body {
    set result [::stability::margin {*}[pole_loop 1e6 {1e3 1e6}]]
    list [near [dict get $result margin_deg] [expected_margin 1e6 {1e3 1e6}] 0.1] \
        [near [dict get $result unity_hz] 1e6 1e4]
} -result {1 1}

test two_pole_factor_of_two {the second pole twice as far out gives 63.5 degrees, 18 more} -body {
    set result [::stability::margin {*}[pole_loop 1e6 {1e3 2e6}]]
    list [near [dict get $result margin_deg] [expected_margin 1e6 {1e3 2e6}] 0.1] \
        [near [dict get $result margin_deg] 63.49 0.1]
} -result {1 1}

test coarse_grid {20 points a decade, as the bench writes, with the crossing between two points} -body {
    set result [::stability::margin {*}[pole_loop 1.3e6 {1e3 1e6} 1.0 20]]
    near [dict get $result margin_deg] [expected_margin 1.3e6 {1e3 1e6}] 0.5
} -result 1

test three_poles_unstable {a third pole at the crossing takes the phase past -180 and the margin below zero} -body {
    set result [::stability::margin {*}[pole_loop 1e6 {1e3 1e6 1e6}]]
    near [dict get $result margin_deg] [expected_margin 1e6 {1e3 1e6 1e6}] 0.1
} -result 1

test sign_error {a negated loop is positive feedback and fails} -body {
    ::stability::margin {*}[pole_loop 1e6 {1e3 1e6} -1.0]
} -returnCodes error -match glob -result {*feedback is positive*}

test never_above_unity {a loop below unity at the lowest frequency fails} -body {
    lassign [pole_loop 1e6 {1e3 1e6}] frequencies reals imags
    ::stability::margin $frequencies [lmap value $reals {expr {$value * 1e-7}}] [lmap value $imags {expr {$value * 1e-7}}]
} -returnCodes error -match glob -result {*not above unity*}

test never_crossing {a loop still above unity at the top of the sweep fails} -body {
    ::stability::margin {*}[pole_loop 1e12 {1e3 1e12}]
} -returnCodes error -match glob -result {*never falls through unity*}

# WORSE OF TWO
test worse_first {the lower margin is picked when it comes first} -body {
    ::stability::worst {preset 52.5 guard 71.0}
} -result {preset 52.5}

test worse_second {the lower margin is picked when it comes second} -body {
    ::stability::worst {guard 71.0 preset 52.5}
} -result {preset 52.5}

test worse_none {no margin at all fails} -body {
    ::stability::worst {}
} -returnCodes error -match glob -result {*no margin*}

# FILES
test file_round_trip {a written loop reads back with its margin} -body {
    set path [makeFile {} stability_loop.txt]
    write_loop $path [pole_loop 1e6 {1e3 2e6}]
    near [dict get [::stability::margin {*}[::stability::read_loop $path]] margin_deg] 63.49 0.1
} -result 1

test file_missing {a missing file fails} -body {
    ::stability::read_loop [file join $cases no_such_loop.txt]
} -returnCodes error -match glob -result {*missing*}

test file_garbled {a value that is no number fails} -body {
    ::stability::read_loop [file join $cases stability_garbled.txt]
} -returnCodes error -match glob -result {*no number*}

test file_no_imaginary {a file without the imaginary part fails} -body {
    ::stability::read_loop [file join $cases stability_no_imag.txt]
} -returnCodes error -match glob -result {*no column loop_imag*}

test file_falling_frequency {frequencies that do not rise fail} -body {
    set path [makeFile {} stability_falling.txt]
    lassign [pole_loop 1e6 {1e3 1e6}] frequencies reals imags
    write_loop $path [list [lreverse $frequencies] $reals $imags]
    ::stability::read_loop $path
} -returnCodes error -match glob -result {*do not rise*}

# RUN FOLDER
# Guard states of 60, 50 and 70 degrees and a preset follower of 55: the guard reads its worst state
# and the figure the worse of the two followers.
proc write_run {folder margins} {
    file mkdir $folder
    foreach {file margin} $margins {
        set pole [expr {1e6 / tan((180.0 - $margin - atan(1e3) * 180.0 / acos(-1.0)) * acos(-1.0) / 180.0)}]
        write_loop [file join $folder $file] [pole_loop 1e6 [list 1e3 $pole]]
    }
}

proc run_script {folder} {
    set code [catch {exec tclsh [file join $::root meas stability.tcl] $folder 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)" $output -> value]} {
        return ""
    }
    return $value
}

test run_worst_guard {the guard reads its worst state and the preset wins the comparison} -body {
    set folder [makeDirectory stability_run]
    write_run $folder {guard_balanced.txt 60 guard_up.txt 50 guard_down.txt 70 preset.txt 55}
    lassign [run_script $folder] code output
    list $code [near [figure $output guard_margin_deg] 50 0.2] [near [figure $output preset_margin_deg] 55 0.2] \
        [near [figure $output phase_margin_deg] 50 0.2]
} -result {0 1 1 1}

test run_worst_preset {with the guard above the preset the figure is the preset's} -body {
    set folder [makeDirectory stability_run_preset]
    write_run $folder {guard_balanced.txt 70 guard_up.txt 65 guard_down.txt 75 preset.txt 48}
    lassign [run_script $folder] code output
    list $code [near [figure $output phase_margin_deg] 48 0.2]
} -result {0 1}

test run_missing_file {a folder without the preset's file fails and prints no figure} -body {
    set folder [makeDirectory stability_run_missing]
    write_run $folder {guard_balanced.txt 60 guard_up.txt 50 guard_down.txt 70}
    lassign [run_script $folder] code output
    list $code [figure $output phase_margin_deg]
} -result {1 {}}

# OPEN LOOPS
set small_netlist [join {
    "** sch_path: ifdd_int.sch"
    ".subckt ifdd_int vdd vss ib v3 v4 window window_b init init_b vh"
    "XMG1 gm1 vh gt vss sg13_lv_nmos w=2u l=1u"
    "XMG2 guard guard gt vss sg13_lv_nmos w=2u"
    "+ l=1u"
    "XMB2 bout vh bt vss sg13_lv_nmos w=2u l=1u"
    ".ends"
    ".subckt other a b"
    "XMG2 a a b b sg13_lv_nmos w=1u l=1u"
    ".ends"
} "\n"]

test open_guard {the copy moves MG2's gate alone onto the new pin and keeps its drain on the guard} -body {
    set copy [::loop_break::open_copy [::loop_break::subcircuit $small_netlist] ifdd_int_guard_open mg2 \
        {guard guard_feedback} guard_feedback]
    list [lindex [split $copy "\n"] 0] [lindex [split $copy "\n"] 2] [lindex [split $copy "\n"] 1] [llength [split $copy "\n"]]
} -result {{.subckt ifdd_int_guard_open vdd vss ib v3 v4 window window_b init init_b vh guard guard_feedback} {XMG2 guard guard_feedback gt vss sg13_lv_nmos w=2u l=1u} {XMG1 gm1 vh gt vss sg13_lv_nmos w=2u l=1u} 5}

test open_preset {the preset copy moves MB2's gate and leaves MG2 whole} -body {
    set copy [::loop_break::open_copy [::loop_break::subcircuit $small_netlist] ifdd_int_preset_open mb2 \
        {vh_feedback} vh_feedback]
    list [lindex [split $copy "\n"] 2] [lindex [split $copy "\n"] 3]
} -result {{XMG2 guard guard gt vss sg13_lv_nmos w=2u l=1u} {XMB2 bout vh_feedback bt vss sg13_lv_nmos w=2u l=1u}}

test open_missing_device {a device that is not in ifdd_int fails} -body {
    ::loop_break::open_copy [::loop_break::subcircuit $small_netlist] ifdd_int_open mx9 {feedback} feedback
} -returnCodes error -match glob -result {*0 devices named mx9*}

test open_no_subcircuit {a netlist without ifdd_int fails} -body {
    ::loop_break::subcircuit ".subckt other a b\nXM1 a a b b sg13_lv_nmos\n.ends"
} -returnCodes error -match glob -result {*no complete ifdd_int*}

cleanupTests
