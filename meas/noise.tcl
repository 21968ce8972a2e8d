set here [file dirname [file normalize [info script]]]
source [file join $here clock.tcl]
source [file join $here run_log.tcl]

namespace eval ::noise_meas {
    variable boltzmann 1.380649e-23

    # Noise slower than this moves whole runs of periods alike. The loop corrects
    # it within a few 2 us frames while locked, so it counts as wander, not jitter.
    variable band_low 10e3
}

# SPECTRUM FILE
# wrdata of a noise run: frequency and the named densities, at least two points.
proc ::noise_meas::read_spectrum {path names} {
    set columns [::clock_meas::read_waves $path]
    foreach name [concat frequency $names] {
        if {![dict exists $columns $name]} {
            error "noise file $path has no column $name"
        }
    }
    set frequencies [dict get $columns frequency]
    if {[llength $frequencies] < 2} {
        error "noise file $path holds fewer than two frequencies"
    }
    set previous 0.0
    foreach frequency $frequencies {
        if {$frequency <= $previous} {
            error "noise file $path has frequencies that do not rise"
        }
        set previous $frequency
    }
    return $columns
}

# INTEGRALS
# Trapezoid sums of density squared times a weight, over the points from low up.
proc ::noise_meas::weighted_power {frequencies densities low weight} {
    if {$low < [lindex $frequencies 0] || $low >= [lindex $frequencies end]} {
        error "the band starts at $low Hz, outside the noise run's [lindex $frequencies 0] to [lindex $frequencies end] Hz"
    }
    set total 0.0
    set previous_frequency ""
    foreach frequency $frequencies density $densities {
        if {![string is double -strict $density] || [regexp -nocase {nan|inf} $density] || $density < 0} {
            error "noise density '$density' is no positive number"
        }
        if {$frequency < $low} {
            continue
        }
        set value [expr {$density ** 2 * [{*}$weight $frequency]}]
        if {$previous_frequency ne ""} {
            set total [expr {$total + 0.5 * ($value + $previous_value) * ($frequency - $previous_frequency)}]
        }
        set previous_frequency $frequency
        set previous_value $value
    }
    return $total
}

proc ::noise_meas::flat {frequency} {
    return 1.0
}

# Charge that a current noise puts on the capacitor within one period T: the
# window's transfer is sin(pi f T) / (pi f).
proc ::noise_meas::charge_variance {frequencies densities low period} {
    set weight [list apply {{period frequency} {
        expr {(sin(acos(-1) * $frequency * $period) / (acos(-1) * $frequency)) ** 2}
    }} $period]
    return [weighted_power $frequencies $densities $low $weight]
}

# Comparator gain at the first point at or above a frequency.
proc ::noise_meas::gain_at {frequencies gains at} {
    foreach frequency $frequencies gain $gains {
        if {$frequency >= $at} {
            if {![string is double -strict $gain] || [regexp -nocase {nan|inf} $gain] || $gain <= 0} {
                error "comparator gain '$gain' is no positive number"
            }
            return $gain
        }
    }
    error "no comparator gain at or above $at Hz"
}

# PERIOD JITTER
# Terms in seconds rms. Each period holds two ramps, one on each capacitor with
# its own comparator, so the comparator and reset terms of one edge count twice
# in power. The current that charges both ramps counts once over the period.
# A ramp lasts half a period, so the comparator passes it with its gain at about
# the clock frequency, not with the gain of slower paths.
proc ::noise_meas::comparator_jitter {frequencies output_densities gains slope low period} {
    set output_power [weighted_power $frequencies $output_densities $low ::noise_meas::flat]
    set input_sigma [expr {sqrt($output_power) / [gain_at $frequencies $gains [expr {1.0 / $period}]]}]
    return [expr {sqrt(2.0) * $input_sigma / $slope}]
}

proc ::noise_meas::current_jitter {frequencies current_densities low period current} {
    if {$current <= 0} {
        error "ramp current $current is no positive number"
    }
    return [expr {sqrt([charge_variance $frequencies $current_densities $low $period]) / $current}]
}

# The reset switch leaves kT/C on the capacitor when it opens, and the ramp
# starts from there. C is the ramp current over the slope.
proc ::noise_meas::reset_jitter {temperature_c slope current} {
    variable boltzmann
    if {$slope <= 0} {
        error "ramp slope $slope is no positive number"
    }
    set capacitance [expr {$current / $slope}]
    set kelvin [expr {$temperature_c + 273.15}]
    return [expr {sqrt(2.0 * $boltzmann * $kelvin / $capacitance) / $slope}]
}

proc ::noise_meas::total {args} {
    set power 0.0
    foreach term $args {
        set power [expr {$power + $term ** 2}]
    }
    return [expr {sqrt($power)}]
}

# RPPD CHECK
# The rppd alone must show its thermal noise within 10%, or the run is void.
proc ::noise_meas::check_rppd {density resistance temperature_c} {
    variable boltzmann
    set expected [expr {sqrt(4.0 * $boltzmann * ($temperature_c + 273.15) * $resistance)}]
    if {abs($density / $expected - 1.0) > 0.1} {
        error "rppd shows [format %.3g $density] V/rtHz against [format %.3g $expected] for 4kTR: its noise is not in the run"
    }
    return [expr {$density / $expected}]
}

# POST SCRIPT
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder $env(SIGNOFF_DIR)
    set temperature $env(SIGNOFF_TEMP)
    set log [file join $folder run.log]
    set low $::noise_meas::band_low

    set rppd_ratio [::noise_meas::check_rppd [run_log_figure $log rppd_density] \
        [run_log_figure $log rppd_check_ohm] $temperature]
    set period [expr {[run_log_figure $log period_us] * 1e-6}]
    set slope [expr {[run_log_figure $log slope_v_per_us] * 1e6}]
    set current [expr {[run_log_figure $log ramp_current_na] * 1e-9}]

    set comparator [::noise_meas::read_spectrum [file join $folder noise_comparator.txt] {onoise_spectrum comparator_gain}]
    set comparator_term [::noise_meas::comparator_jitter [dict get $comparator frequency] \
        [dict get $comparator onoise_spectrum] [dict get $comparator comparator_gain] $slope $low $period]

    set ramp [::noise_meas::read_spectrum [file join $folder noise_current.txt] current_density]
    set current_term [::noise_meas::current_jitter [dict get $ramp frequency] \
        [dict get $ramp current_density] $low $period $current]

    set reset_term [::noise_meas::reset_jitter $temperature $slope $current]
    set jitter [::noise_meas::total $comparator_term $current_term $reset_term]

    puts [format "rppd_noise_ratio = %.3f" $rppd_ratio]
    puts [format "comparator_jitter_ps = %.1f" [expr {$comparator_term * 1e12}]]
    puts [format "current_jitter_ps = %.1f" [expr {$current_term * 1e12}]]
    puts [format "reset_jitter_ps = %.1f" [expr {$reset_term * 1e12}]]
    puts [format "period_jitter_ps = %.1f" [expr {$jitter * 1e12}]]
    puts [format "period_jitter_pct = %.4f" [expr {$jitter / $period * 100.0}]]
}
