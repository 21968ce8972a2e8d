set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval ::loop_break {}

proc ::loop_break::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::loop_break::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The lines of ifdd_int's subcircuit in a netlist, from .subckt to .ends, continuations joined.
proc ::loop_break::subcircuit {netlist} {
    set netlist [regsub -all {\n\+\s*} $netlist " "]
    set lines {}
    set inside 0
    foreach line [split $netlist "\n"] {
        if {!$inside && [regexp -nocase {^\.subckt\s+ifdd_int\s} $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[regexp -nocase {^\.ends} $line]} {
                return $lines
            }
        }
    }
    error "the netlist holds no complete ifdd_int"
}

# OPEN LOOPS
# A copy of ifdd_int under a new name, with the gate of one device on a new pin. Nothing else in the
# copy changes, and the device must be found exactly once.
proc ::loop_break::open_copy {lines name device pins gate} {
    set header [regsub -nocase {^\.subckt\s+ifdd_int\s} [lindex $lines 0] ".subckt $name "]
    set found 0
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase "^x$device\\s" $line]} {
            set fields [regexp -all -inline {\S+} $line]
            lappend body [join [lreplace $fields 2 2 $gate] " "]
            incr found
        } else {
            lappend body $line
        }
    }
    if {$found != 1} {
        error "ifdd_int holds $found devices named $device, not one"
    }
    return [join [concat [list "$header $pins"] $body] "\n"]
}

proc ::loop_break::main {} {
    global env root
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)

    # The guard follower's MG2 and the preset follower's MB2 each get their gate on a pin of its own.
    set lines [subcircuit [read_file $env(SIGNOFF_NETLIST)]]
    set copies [list \
        [open_copy $lines ifdd_int_guard_open mg2 {guard guard_feedback} guard_feedback] \
        [open_copy $lines ifdd_int_preset_open mb2 {vh_feedback} vh_feedback]]
    write_file [file join $folder open_loops.spice] "[join $copies "\n\n"]\n"

    # DECK
    if {![regexp -line {^\.lib (\S+)/models/cornerMOSlv\.lib} [read_file $env(SIGNOFF_HEADER)] -> kit_ngspice]} {
        error "$env(SIGNOFF_HEADER) reads no cornerMOSlv.lib"
    }
    set osdi [file join $kit_ngspice osdi]
    write_file [file join $folder .spiceinit] [join [list \
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" \
        "osdi $osdi/mosvar.osdi" "osdi $osdi/psp103.osdi" "osdi $osdi/psp103_nqs.osdi" "osdi $osdi/r3_cmc.osdi" ""] "\n"]
    set deck [split [read_file [file join $root tb tb_stability.spice]] "\n"]
    write_file [file join $folder run.sp] [join [list [lindex $deck 0] \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" ".include open_loops.spice" \
        {*}[lrange $deck 1 end]] "\n"]
    if {[catch {exec sh -c "cd '$folder' && exec ngspice -b run.sp >ngspice.log 2>&1"} message]} {
        error "ngspice failed: $message, see [file join $folder ngspice.log]"
    }

    # ngspice reports some errors of the control section and carries on.
    if {[regexp -line {^.*(Error|error:).*$} [read_file [file join $folder ngspice.log]] line]} {
        error "$line, see [file join $folder ngspice.log]"
    }

    # MARGINS
    # A command bench has no post step, so the measurement runs here on the files that the deck wrote.
    if {[catch {exec tclsh [file join $root meas stability.tcl] $folder} figures]} {
        error $figures
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::loop_break::main} result]} {
        puts stderr "tb_stability: $result"
        exit 1
    }
    puts $result
}
