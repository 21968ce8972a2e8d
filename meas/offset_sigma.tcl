# Spread of a figure over the mismatch samples of one signoff sim run.
# Usage: tclsh meas/offset_sigma.tcl RUN_FOLDER FIGURE COUNT OUTPUT
set here [file dirname [file normalize [info script]]]
source [file join $here run_log.tcl]

namespace eval ::sample_spread {}

# Run logs of the samples, in seed order, from the folders CORNER_sample_N under a bench's folder.
proc ::sample_spread::sample_logs {bench_folder} {
    set logs {}
    foreach folder [glob -nocomplain -directory $bench_folder -type d *_sample_*] {
        if {![regexp {_sample_(\d+)$} $folder -> seed]} {
            continue
        }
        lappend logs [list $seed [file join $folder run.log]]
    }
    return [lmap entry [lsort -integer -index 0 $logs] {lindex $entry 1}]
}

# Mean and sample standard deviation (n - 1) of a list; fewer than two values is an error.
proc ::sample_spread::mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "fewer than two samples"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# Figure from every sample log; a missing log, a missing figure or a wrong count is an error.
proc ::sample_spread::figures {logs name count} {
    if {[llength $logs] != $count} {
        error "found [llength $logs] samples, expected $count"
    }
    return [lmap log $logs {run_log_figure $log $name}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv bench_folder name count output
    set values [::sample_spread::figures [::sample_spread::sample_logs $bench_folder] $name $count]
    lassign [::sample_spread::mean_sigma $values] mean sigma
    set channel [open $output w]
    puts $channel "samples = $count"
    puts $channel "${name}_mean = [format %.4g $mean]"
    puts $channel "${name}_sigma = [format %.4g $sigma]"
    close $channel
    puts "$name over $count samples: mean [format %.4g $mean], sigma [format %.4g $sigma]"
}
