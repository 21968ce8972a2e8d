set here [file dirname [file normalize [info script]]]
source [file join $here clock.tcl]
source [file join $here run_log.tcl]

set run_folder $env(SIGNOFF_DIR)
set supply $env(SIGNOFF_VDD)
set threshold [expr {$supply / 2.0}]
set waves [::clock_meas::read_waves [file join $run_folder hold_wave.txt]]
set times [dict get $waves time]

# REFERENCE AND FREEZE
set reference_edges [::clock_meas::rising_edges $times [dict get $waves ref] $threshold]
if {[llength $reference_edges] < 12} {
    error "the reference shows [llength $reference_edges] rising edges, fewer than 12"
}
set last_edge [lindex $reference_edges end]
set reference_period [expr {($last_edge - [lindex $reference_edges end-10]) / 10.0}]
set freeze_edges [::clock_meas::rising_edges $times [dict get $waves hold] $threshold]
set freeze [lindex [::clock_meas::edges_between $freeze_edges $last_edge [lindex $times end]] 0]
if {$freeze eq ""} {
    error "hold is never asserted after the reference stops"
}

# HOLD DRIFT
set clock_edges [::clock_meas::rising_edges $times [dict get $waves clk] $threshold]
set hold_end [expr {$freeze + 50e-6}]
if {[lindex $times end] < $hold_end} {
    error "the run ends before 50 us of hold"
}
set hold_error [::clock_meas::worst_error $clock_edges $freeze $hold_end $reference_period]

# SUPPLY STEPS
# Steps are found on the supply itself, 15 mV from nominal.
set supply_wave [dict get $waves supply]
set step_up [lindex [::clock_meas::rising_edges $times $supply_wave [expr {$supply + 0.015}]] 0]
set falling [lmap value $supply_wave {expr {-$value}}]
set step_down [lindex [::clock_meas::rising_edges $times $falling [expr {-($supply + 0.015)}]] 0]
if {$step_up eq "" || $step_down eq ""} {
    error "the supply shows no 30 mV step up and back down"
}
if {$step_up < $hold_end} {
    error "the supply steps start inside the 50 us of hold"
}
set worst_step 0.0
foreach step [list $step_up $step_down] {
    set before [::clock_meas::mean_period $clock_edges [expr {$step - 5e-6}] $step]
    set after [::clock_meas::mean_period $clock_edges [expr {$step + 1e-6}] [expr {$step + 6e-6}]]
    set change [expr {abs($before / $after - 1.0) * 100.0}]
    if {$change > $worst_step} {
        set worst_step $change
    }
}

puts [format "freeze_us = %.3f" [expr {($freeze - $last_edge) * 1e6}]]
puts [format "hold_error_pct = %.4f" [expr {abs($hold_error)}]]
puts [format "hold_error_signed_pct = %.4f" $hold_error]
puts [format "supply_step_pct = %.4f" $worst_step]
