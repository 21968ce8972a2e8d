set here [file dirname [file normalize [info script]]]
source [file join $here clock.tcl]
source [file join $here run_log.tcl]

set run_folder $env(SIGNOFF_DIR)
set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]
set waves [::clock_meas::read_waves [file join $run_folder lock_wave.txt]]
set times [dict get $waves time]

# REFERENCE
set reference_edges [::clock_meas::rising_edges $times [dict get $waves ref] $threshold]
if {[llength $reference_edges] < 12} {
    error "the reference shows [llength $reference_edges] rising edges, fewer than 12"
}
set first_edge [lindex $reference_edges 0]
set last_edge [lindex $reference_edges end]
set window_start [lindex $reference_edges end-10]
set reference_period [expr {($last_edge - $window_start) / 10.0}]

# CLOCK
# The locked figures take the last 10 whole clock periods of the run, which span the
# last 10 reference cycles in lock. Ten periods counted from a reference edge can need
# more time than the run has left after it.
set clock_edges [::clock_meas::rising_edges $times [dict get $waves clk] $threshold]
set lock_time [::clock_meas::lock_time $clock_edges $first_edge $last_edge $reference_period 0.01]
if {[llength $clock_edges] < 11} {
    error "the clock shows [llength $clock_edges] rising edges, fewer than 11"
}
set locked_start [lindex $clock_edges end-10]
set error_pct [::clock_meas::window_error $clock_edges $locked_start 10 $reference_period]
set ripple_pct [::clock_meas::window_ripple $clock_edges $locked_start 10 $reference_period]

# The phase of the clock against the reference sets where V3 and V4 sit in lock
# (design review, R5).
set locked_phase [::clock_meas::mean_phase $clock_edges [lrange $reference_edges end-10 end-1] $reference_period]

# START OF THE LOOP
# The loop is enabled about 4 us after the first reference edge, so the first
# three periods show the preset alone.
set first_error_pct [::clock_meas::window_error $clock_edges $first_edge 3 $reference_period]
set overshoot_pct [::clock_meas::overshoot $clock_edges $first_edge $last_edge $reference_period]

# ENABLE, PRESET AND FIRST WINDOW
# init falls on the OSC edge that raises loop_en, so Vh just before that edge is the
# settled preset, and the integrator starts there.
set enable_edges [::clock_meas::rising_edges $times [dict get $waves loop_en] $threshold]
if {[llength $enable_edges] == 0} {
    error "loop_en never rises"
}
set enable [lindex $enable_edges 0]
set vh [dict get $waves vh]
set preset_error_mv [expr {([wave_value_at $times $vh $first_edge] - [wave_value_at $times $vh [expr {$enable - 20e-9}]]) * 1e3}]
set v34_min_mv [expr {min([::clock_meas::lowest_after $times [dict get $waves v3] $enable], \
                          [::clock_meas::lowest_after $times [dict get $waves v4] $enable]) * 1e3}]

# A fast clock needs Vh to rise, because the VCO's slope is negative.
lassign [::clock_meas::first_pulse $times [dict get $waves window] $threshold $enable] window_start window_end
set before_window [::clock_meas::edges_between $clock_edges 0 $window_start]
if {[llength $before_window] < 2} {
    error "no whole clock period before the first window"
}
set window_error_pct [expr {($reference_period / ([lindex $before_window end] - [lindex $before_window end-1]) - 1.0) * 100.0}]
set window_step_mv [expr {([wave_value_at $times $vh $window_end] - [wave_value_at $times $vh $window_start]) * 1e3}]
set window_toward [expr {$window_error_pct * $window_step_mv > 0}]

# FUNCTION
set bias_ok [run_log_figure [file join $run_folder run.log] bias_ok]
set lock_level [wave_value_at $times [dict get $waves lock] $last_edge]
set function_ok [expr {$bias_ok >= 1 && $lock_level > $threshold && abs($error_pct) < 1.0 && $lock_time >= 0}]

# A loop that never settles gets the whole reference burst as its lock time.
if {$lock_time < 0} {
    set lock_time [expr {$last_edge - $first_edge}]
    puts "note: the clock is not within 1% at the end of the reference burst"
}
puts [format "lock_time_us = %.3f" [expr {$lock_time * 1e6}]]
puts [format "locked_error_pct = %.4f" [expr {abs($error_pct)}]]
puts [format "locked_error_signed_pct = %.4f" $error_pct]
puts [format "ripple_pct = %.4f" $ripple_pct]
puts [format "locked_phase = %.3f" $locked_phase]
puts [format "first_error_pct = %.3f" $first_error_pct]
puts [format "overshoot_pct = %.3f" $overshoot_pct]
puts [format "lock_time_enable_us = %.3f" [expr {($first_edge + $lock_time - $enable) * 1e6}]]
puts [format "enable_us = %.3f" [expr {$enable * 1e6}]]
puts [format "preset_error_mv = %.2f" [expr {abs($preset_error_mv)}]]
puts [format "preset_error_signed_mv = %.2f" $preset_error_mv]
puts [format "v34_min_mv = %.1f" $v34_min_mv]
puts [format "first_window_error_pct = %.3f" $window_error_pct]
puts [format "first_window_step_mv = %.2f" $window_step_mv]
puts "first_window_toward = $window_toward"
puts "function_ok = $function_ok"
