package provide peatagclock::model 1.0

namespace eval ::model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# BUILD
# Icarus compiles the model around the sequencer's RTL into folder/model.vvp.
proc ::model::compile {folder} {
    variable root
    file mkdir $folder
    set program [file join $folder model.vvp]
    exec iverilog -g2012 -o $program [file join $root rtl sequencer.sv] \
        [file join $root model peatagclock_model.sv] 2>@1
    return $program
}

# RUN
# Runs the compiled model on a parameter file with plusargs such as +duty=0.38, and returns its
# figures as a dict. A run that stops, or prints no lock time, is an error.
proc ::model::run {program parameters args} {
    set command [list vvp -n $program +params=$parameters {*}$args]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "model run failed: $output"
    }
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        if {![string is double -strict $value]} {
            error "model printed '$line'"
        }
        dict set figures $name $value
    }
    foreach name {lock_time_us locked_error_pct L} {
        if {![dict exists $figures $name]} {
            error "model run printed no $name: $output"
        }
    }
    return $figures
}

# PARAMETER FILE
# Block figures as "name = value" lines, and the curves as pairs: the VCO's f(Vh), the preset after
# power-up, and the pull on C3 and C4, the integrator's gain and its offset current after init. Then
# the clock edges of the VCO's start with Vh on the preset.
proc ::model::write_parameters {path figures curves osc_edges} {
    set channel [open $path w]
    foreach name {k_v_per_us ramp_max_v gm_us i_tail_na c_h_pf preset_v vh_min_v vh_max_v kv_mhz_per_v osc_duty osc_start_us} {
        if {![dict exists $figures $name]} {
            close $channel
            error "no block figure for $name"
        }
        puts $channel "$name = [dict get $figures $name]"
    }
    # The two points about 1 MHz can fall on the table's own.
    set last ""
    foreach point [lsort -real -index 0 [dict get $curves vco]] {
        if {$last ne "" && [lindex $point 0] - $last < 1e-6} {
            continue
        }
        puts $channel "vco = [lindex $point 0] [lindex $point 1]"
        set last [lindex $point 0]
    }
    foreach name {preset pull ready offset} {
        foreach point [lsort -real -index 0 [dict get $curves $name]] {
            puts $channel "$name = [lindex $point 0] [lindex $point 1]"
        }
    }
    foreach edge $osc_edges {
        puts $channel "osc_edge = $edge"
    }
    close $channel
}
