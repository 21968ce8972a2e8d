set here [file dirname [file normalize [info script]]]
source [file join $here run_log.tcl]
source [file join $here quad.tcl]

set log [file join $env(SIGNOFF_DIR) run.log]

# PLATE VOLTAGES
# A plate within 0.35 V of the supply has pushed the source out of saturation, and the charges are no longer equal.
set ceiling [expr {$env(SIGNOFF_VDD) - 0.35}]
set plates {}
foreach name {v1_mv v2_mv v3_mv v4_mv} {
    set volts [expr {[run_log_figure $log $name] / 1000.0}]
    if {$volts >= $ceiling} {
        error "$name reads [format %.1f [expr {$volts * 1000}]] mV, above the source's headroom"
    }
    lappend plates $volts
}

puts [format "mismatch_pct = %.6f" [quad_mismatch_pct {*}$plates]]
