package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests sequencer bench_log.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# KNOWN ANSWERS
test bench_failures_counted {a log of the bench with one failing case gives its two failures} -body {
    set text [case_text seq_bench_failing.log]
    list [::bench_log::count $text failures] [::bench_log::failed_cases $text]
} -result {2 lock_window_15}

test bench_passing_log {the same log with every case passing gives none} -body {
    set text [string map {"case lock_window_15: FAIL:" "case lock_window_15: pass:" \
        "failures = 2" "failures = 0"} [case_text seq_bench_failing.log]]
    list [::bench_log::count $text failures] [::bench_log::failed_cases $text]
} -result {0 {}}

test reset_count_read {unknown_outputs is read by its own name, not by another count's} -body {
    ::bench_log::count "samples = 630\nunknown_outputs = 12\n" unknown_outputs
} -result 12

# MISSING AND GARBLED LOGS
test bench_cut_short {a log that stops before the bench's summary fails} -body {
    ::bench_log::failed_cases [case_text seq_bench_cut.log]
} -returnCodes error -match glob -result {*no cases*}

test bench_case_missing {a log with a case line fewer than the bench runs fails} -body {
    set text [regsub -line {^case lock_window_16: .*$} [case_text seq_bench_failing.log] ""]
    ::bench_log::failed_cases $text
} -returnCodes error -match glob -result {*16 cases of the 17*}

test count_missing {a log without unknown_outputs fails} -body {
    ::bench_log::count "samples = 630\n" unknown_outputs
} -returnCodes error -match glob -result {*no unknown_outputs*}

test count_garbled {a count that is no number fails} -body {
    ::bench_log::count "failures = x2\n" failures
} -returnCodes error -match glob -result {*no count*}

test count_repeated {a count printed twice fails} -body {
    ::bench_log::count "failures = 0\nfailures = 3\n" failures
} -returnCodes error -match glob -result {*more than once*}

cleanupTests
