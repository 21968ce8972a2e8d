set here [file dirname [file normalize [info script]]]
source [file join $here clock.tcl]

namespace eval ::stability {
    # The guard follower is judged in each state of the parked transconductor.
    variable loops {
        guard {guard_balanced.txt guard_up.txt guard_down.txt}
        preset {preset.txt}
    }
}

# LOOP-GAIN FILE
# wrdata with wr_singlescale and wr_vecnames: frequency, then the real and imaginary parts of the loop gain.
proc ::stability::read_loop {path} {
    set columns [::clock_meas::read_waves $path]
    foreach name {frequency loop_real loop_imag} {
        if {![dict exists $columns $name]} {
            error "loop-gain file $path has no column $name"
        }
    }
    set frequencies [dict get $columns frequency]
    if {[llength $frequencies] < 3} {
        error "loop-gain file $path holds fewer than three frequencies"
    }
    set previous 0.0
    foreach frequency $frequencies {
        if {$frequency <= $previous} {
            error "loop-gain file $path has frequencies that do not rise"
        }
        set previous $frequency
    }
    return [list $frequencies [dict get $columns loop_real] [dict get $columns loop_imag]]
}

# PHASE MARGIN
# 180 degrees plus the phase where the magnitude first falls through 1, both interpolated on a log
# frequency axis. The phase is unwrapped from the lowest frequency, where a negative feedback loop
# has a positive real gain.
proc ::stability::margin {frequencies reals imags} {
    set magnitudes {}
    set phases {}
    set previous ""
    foreach real $reals imag $imags {
        lappend magnitudes [expr {hypot($real, $imag)}]
        set phase [expr {atan2($imag, $real) * 180.0 / acos(-1.0)}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
            }
        }
        lappend phases $phase
        set previous $phase
    }
    if {[lindex $magnitudes 0] <= 1.0} {
        error "the loop gain is [lindex $magnitudes 0] at the lowest frequency, not above unity"
    }
    if {abs([lindex $phases 0]) > 90.0} {
        error "the loop gain has a phase of [lindex $phases 0] degrees at the lowest frequency, so the feedback is positive"
    }
    for {set index 0} {$index < [llength $magnitudes] - 1} {incr index} {
        set above [lindex $magnitudes $index]
        set below [lindex $magnitudes $index+1]
        if {$above >= 1.0 && $below < 1.0} {
            set fraction [expr {log($above) / (log($above) - log($below))}]
            set low [expr {log([lindex $frequencies $index])}]
            set high [expr {log([lindex $frequencies $index+1])}]
            set phase_low [lindex $phases $index]
            set phase_high [lindex $phases $index+1]
            return [dict create \
                margin_deg [expr {180.0 + $phase_low + $fraction * ($phase_high - $phase_low)}] \
                unity_hz [expr {exp($low + $fraction * ($high - $low))}]]
        }
    }
    error "the loop gain never falls through unity up to [lindex $frequencies end] Hz"
}

# The name and margin of the lowest margin in a dict of margins.
proc ::stability::worst {margins} {
    if {[dict size $margins] == 0} {
        error "no margin to compare"
    }
    set worst_name ""
    dict for {name margin} $margins {
        if {$worst_name eq "" || $margin < $worst_margin} {
            set worst_name $name
            set worst_margin $margin
        }
    }
    return [list $worst_name $worst_margin]
}

# FIGURES OF A RUN FOLDER
proc ::stability::figures {folder} {
    variable loops
    set lines {}
    set amplifiers {}
    dict for {amplifier files} $loops {
        set margins {}
        set unities {}
        foreach file $files {
            set loop [read_loop [file join $folder $file]]
            set result [margin {*}$loop]
            dict set margins $file [dict get $result margin_deg]
            dict set unities $file [dict get $result unity_hz]
        }
        lassign [worst $margins] file margin
        dict set amplifiers $amplifier $margin
        lappend lines [format "%s_margin_deg = %.2f" $amplifier $margin]
        lappend lines [format "%s_unity_mhz = %.3f" $amplifier [expr {[dict get $unities $file] / 1e6}]]
    }
    lappend lines [format "phase_margin_deg = %.2f" [lindex [worst $amplifiers] 1]]
    return [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh meas/stability.tcl FOLDER"
        exit 2
    }
    if {[catch {::stability::figures [lindex $argv 0]} figures]} {
        puts stderr "stability: $figures"
        exit 1
    }
    puts $figures
}
