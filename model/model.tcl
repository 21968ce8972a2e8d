package provide peatagclock::model 1.0

namespace eval ::model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $::model::root meas run_log.tcl]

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
    foreach name {lock_time_us lock_time_enable_us locked_error_pct L} {
        if {![dict exists $figures $name]} {
            error "model run printed no $name: $output"
        }
    }
    return $figures
}

# BLOCK RUNS
# Lines "word x y ..." of a block run's log, as lists of numbers.
proc ::model::log_points {path word} {
    if {![file readable $path]} {
        error "run log $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set points {}
    foreach {line values} [regexp -all -inline -line "^$word\\s+(.*)\$" $text] {
        set values [regexp -all -inline {\S+} $values]
        foreach value $values {
            if {![finite $value]} {
                error "$path holds '$line'"
            }
        }
        lappend points $values
    }
    return $points
}

# A number that ngspice printed, finite.
proc ::model::finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < 1e30}} small] && $small}
}

# The figures and curves of the four block runs' logs, as a dict of two dicts.
proc ::model::block_figures {tvc_log int_log share_log vco_log} {
    set figures [dict create]
    foreach {log names} [list $tvc_log {k_v_per_us ramp_max_v} $int_log {c_h_pf preset_v vh_min_v vh_max_v} \
            $share_log {c1_ff c2_ff c3_ff c4_ff} $vco_log {kv_mhz_per_v osc_duty osc_start_us vco_lag_us}] {
        foreach name $names {
            set value [run_log_figure $log $name]
            if {![finite $value]} {
                error "run log $log gives $name = $value"
            }
            dict set figures $name $value
        }
    }
    set curves [dict create vco [log_points $vco_log vco_point] \
        transconductor [log_points $int_log transconductor_point]]
    foreach {name width} {vco 2 transconductor 3} {
        set points [dict get $curves $name]
        if {[llength $points] < 10} {
            error "block runs gave [llength $points] points of the $name curve, fewer than 10"
        }
        foreach point $points {
            if {[llength $point] != $width} {
                error "a point of the $name curve holds '$point', not $width numbers"
            }
        }
    }
    return [dict create figures $figures curves $curves]
}

# PARAMETER FILE
# Block figures as "name = value" lines, then the VCO's f(Vh) as "vco = vh f" and the transconductor's
# gm and tail current against common mode as "transconductor = cm gm tail".
proc ::model::write_parameters {path figures curves} {
    set names {k_v_per_us ramp_max_v c_h_pf preset_v vh_min_v vh_max_v c1_ff c2_ff c3_ff c4_ff
        kv_mhz_per_v osc_duty osc_start_us vco_lag_us}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no block figure for $name"
        }
    }
    set channel [open $path w]
    foreach name $names {
        puts $channel "$name = [dict get $figures $name]"
    }

    # The two points about 1 MHz can fall on the table's own.
    set last ""
    foreach point [lsort -real -index 0 [dict get $curves vco]] {
        if {$last ne "" && [lindex $point 0] - $last < 1e-6} {
            continue
        }
        puts $channel "vco = [join $point]"
        set last [lindex $point 0]
    }
    foreach point [lsort -real -index 0 [dict get $curves transconductor]] {
        puts $channel "transconductor = [join $point]"
    }
    close $channel
}
