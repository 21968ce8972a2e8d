package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas quad.tcl]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# PAIR AND WORST
test quad_equal {equal plates give no mismatch} -body {
    quad_mismatch_pct 0.4 0.4 0.4 0.4
} -result 0.0

test quad_pair_known {C2 0.1% smaller than C1 charges to a higher plate, and reads 0.1%} -body {
    close_to [quad_pair_pct 0.4 [expr {0.4 / 0.999}]] 0.1 1e-9
} -result 1

test quad_pair_order {the share is of C1, so swapping the plates changes the last digits} -body {
    list [close_to [quad_pair_pct 0.4004 0.4] 0.1 1e-9] [close_to [quad_pair_pct 0.4 0.4004] [expr {0.04 / 0.4004}] 1e-9]
} -result {1 1}

test quad_worst_both_orders {the worse pair wins whichever of the two it is} -body {
    list [close_to [quad_mismatch_pct 0.4004 0.4 0.4 0.4002] 0.1 1e-9] \
         [close_to [quad_mismatch_pct 0.4 0.4002 0.4 0.4004] [expr {0.04 / 0.4004}] 1e-9]
} -result {1 1}

test quad_zero_plate {a capacitor that never charged fails} -body {
    quad_mismatch_pct 0.4 0.4 0.0 0.4
} -returnCodes error -match glob -result {*no positive number*}

test quad_garbled_plate {a plate that is no number fails} -body {
    quad_mismatch_pct 0.4 abc 0.4 0.4
} -returnCodes error -match glob -result {*no positive number*}

# POST SCRIPT ON WRITTEN RUNS
proc write_log {folder lines} {
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel [join $lines "\n"]
    close $channel
}

proc run_post {folder} {
    set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 tclsh [file join $::root meas quad_match.tcl] 2>@1} output]
    return [list $code $output]
}

test quad_post_known {C4 0.05% below C3 reads 0.05%, as ngspice prints it} -body {
    set folder [makeDirectory quad_known]
    set v4 [expr {400.0 / 0.9995}]
    write_log $folder [list "v1_mv = 4.000000000e+02" "v2_mv = 4.000000000e+02" "v3_mv = 400.0" "v4_mv = $v4"]
    lassign [run_post $folder] code output
    list $code [regexp -line {^mismatch_pct = (\S+)$} $output -> value] [close_to $value 0.05 1e-5]
} -result {0 1 1}

test quad_post_missing {a run without C4's plate fails} -body {
    set folder [makeDirectory quad_missing]
    write_log $folder [list "v1_mv = 400" "v2_mv = 400" "v3_mv = 400"]
    lindex [run_post $folder] 0
} -result 1

test quad_post_headroom {a plate above the supply less 0.35 V fails} -body {
    set folder [makeDirectory quad_high]
    write_log $folder [list "v1_mv = 900" "v2_mv = 900" "v3_mv = 400" "v4_mv = 400"]
    lindex [run_post $folder] 0
} -result 1

cleanupTests
