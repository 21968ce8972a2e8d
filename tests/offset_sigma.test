package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas offset_sigma.tcl]
set cases [file join $root tests cases]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Writes sample folders with one run log each, the figure printed as the deck prints it.
proc sample_folders {values} {
    set bench [makeDirectory samples_[clock clicks]]
    set seed 1
    foreach value $values {
        set folder [file join $bench tt_sample_$seed]
        file mkdir $folder
        set channel [open [file join $folder run.log] w]
        puts $channel "offset_mv = $value"
        close $channel
        incr seed
    }
    return $bench
}

test sigma_known {values of +1 and -1 give a mean of 0 and a sigma of sqrt(4/3)} -body {
    lassign [::sample_spread::mean_sigma {1 -1 1 -1}] mean sigma
    list [close_to $mean 0 1e-12] [close_to $sigma [expr {sqrt(4.0 / 3.0)}] 1e-12]
} -result {1 1}

test sigma_scales {twice the values give twice the sigma and a shifted mean} -body {
    lassign [::sample_spread::mean_sigma {0.5 1.5 2.5}] mean sigma
    lassign [::sample_spread::mean_sigma {1 3 5}] mean2 sigma2
    list [close_to $mean 1.5 1e-12] [close_to $sigma 1.0 1e-12] [close_to $sigma2 [expr {2 * $sigma}] 1e-12] [close_to $mean2 3 1e-12]
} -result {1 1 1 1}

test samples_in_seed_order {sample 10 comes after sample 9} -body {
    set bench [sample_folders {1 2 3 4 5 6 7 8 9 10}]
    set logs [::sample_spread::sample_logs $bench]
    ::sample_spread::figures $logs offset_mv 10
} -result {1 2 3 4 5 6 7 8 9 10}

test samples_wrong_count {a run with fewer samples than asked for fails} -body {
    set bench [sample_folders {0.1 0.2 0.3}]
    ::sample_spread::figures [::sample_spread::sample_logs $bench] offset_mv 40
} -returnCodes error -match glob -result {*found 3 samples, expected 40*}

test samples_missing_figure {a sample whose log lacks the figure fails} -body {
    set bench [sample_folders {0.1 0.2}]
    ::sample_spread::figures [::sample_spread::sample_logs $bench] gain_db 2
} -returnCodes error -match glob -result {*no number*}

test samples_garbled {a sample whose figure is not a number fails} -body {
    set bench [sample_folders {0.1 nan-ish}]
    ::sample_spread::figures [::sample_spread::sample_logs $bench] offset_mv 2
} -returnCodes error -match glob -result {*no number*}

test samples_missing_log {a sample folder without its log fails} -body {
    set bench [sample_folders {0.1 0.2}]
    file delete [file join $bench tt_sample_2 run.log]
    ::sample_spread::figures [::sample_spread::sample_logs $bench] offset_mv 2
} -returnCodes error -match glob -result {*missing*}

test sigma_single {one sample has no sigma} -body {
    ::sample_spread::mean_sigma {0.3}
} -returnCodes error -match glob -result {*fewer than two*}

cleanupTests
