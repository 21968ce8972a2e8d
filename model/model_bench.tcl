set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas run_log.tcl]
source [file join $root model model.tcl]

# With -blocks the bench makes the parameter file and runs the model, without the tb_lock run.
set with_lock [expr {$argv ne "-blocks"}]
if {$argv ni {"" "-blocks"}} {
    puts stderr "usage: tclsh model/model_bench.tcl ?-blocks?"
    exit 2
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model bench: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)

# NGSPICE SET-UP
# Each deck runs in a folder of its own under SIGNOFF_DIR. The compiled device models sit beside the
# model libraries that the header reads.
proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

if {![regexp -line {^\.lib (\S+)/models/cornerMOSlv\.lib} [read_file $env(SIGNOFF_HEADER)] -> kit_ngspice]} {
    puts stderr "model bench: $env(SIGNOFF_HEADER) reads no cornerMOSlv.lib"
    exit 1
}
set osdi [file join $kit_ngspice osdi]
set spiceinit [join [list \
    "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" \
    "osdi $osdi/mosvar.osdi" "osdi $osdi/psp103.osdi" "osdi $osdi/psp103_nqs.osdi" "osdi $osdi/r3_cmc.osdi"] "\n"]

proc deck_folder {name} {
    global folder spiceinit
    set run_folder [file join $folder $name]
    file mkdir $run_folder
    write_file [file join $run_folder .spiceinit] "$spiceinit\n"
    return $run_folder
}

proc deck_text {title body} {
    global env
    return "$title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n$body"
}

proc ngspice_command {run_folder} {
    return [list sh -c "cd '$run_folder' && exec ngspice -b run.sp >run.log 2>&1"]
}

proc run_block {name title} {
    global root
    set run_folder [deck_folder $name]
    write_file [file join $run_folder run.sp] [deck_text $title [read_file [file join $root model $name.spice]]]
    if {[catch {exec {*}[ngspice_command $run_folder]} message]} {
        error "$name failed at the corner: $message, see [file join $run_folder run.log]"
    }
    return [file join $run_folder run.log]
}

# Lines "word x y" of a log, as pairs.
proc log_points {path word} {
    set points {}
    foreach {line x y} [regexp -all -inline -line "^$word (\\S+) (\\S+)\$" [read_file $path]] {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "$path holds '$line'"
        }
        lappend points [list $x $y]
    }
    return $points
}

# TB_LOCK OF THE WHOLE CIRCUIT
# It runs in the background beside the block runs. The deck is tb_lock's own, with the top level and
# the sequencer's bridges read in and ROOT set.
proc lock_deck {} {
    global root
    set body {}
    foreach line [lrange [split [read_file [file join $root tb tb_lock.spice]] "\n"] 1 end] {
        if {[regexp {^\.include \$ROOT/(\S+)$} $line -> path]} {
            set text [read_file [file join $root $path]]
            lappend body [string map [list {$ROOT} $root] $text]
        } else {
            lappend body [string map [list {$ROOT} $root] $line]
        }
    }
    return [deck_text "tb_lock of the whole circuit, for the model bench" [join $body "\n"]]
}

if {$with_lock} {
    set lock_folder [deck_folder tb_lock]
    write_file [file join $lock_folder run.sp] [lock_deck]
    set lock_pipe [open "|[ngspice_command $lock_folder]" r]
    puts "tb_lock started in $lock_folder"
}

# BLOCK RUNS
set status [catch {
    set tvc_log [run_block block_tvc "tvc_source and cap_quad C1 ramp for the model"]
    set int_log [run_block block_int "ifdd_int transconductor, hold capacitor and preset for the model"]
    set pull_log [run_block block_pull "ifdd_int, ifdd_core and cap_quad after init falls, for the model"]
    set vco_log [run_block block_vco "vco table for the model"]

    set start_log [run_block block_start "vco start on the preset of ifdd_int, for the model"]
    set osc_edges {}
    foreach {line edge} [regexp -all -inline -line {^osc_edge_point (\S+)$} [read_file $start_log]] {
        if {![string is double -strict $edge]} {
            error "$start_log holds '$line'"
        }
        lappend osc_edges $edge
    }

    set figures [dict create]
    foreach name {k_v_per_us ramp_max_v} {
        dict set figures $name [run_log_figure $tvc_log $name]
    }
    foreach name {gm_us i_tail_na c_h_pf preset_v vh_min_v vh_max_v} {
        dict set figures $name [run_log_figure $int_log $name]
    }
    foreach name {kv_mhz_per_v osc_duty osc_start_us} {
        dict set figures $name [run_log_figure $vco_log $name]
    }
    set curves [dict create vco [log_points $vco_log vco_point] preset [log_points $int_log preset_point] \
        pull [log_points $pull_log pull_point] ready [log_points $pull_log ready_point] \
        offset [log_points $pull_log offset_point]]
    dict for {name points} $curves {
        if {[llength $points] < 10} {
            error "block runs gave [llength $points] points of the $name curve"
        }
    }
    set parameters [file join $folder model_parameters.txt]
    ::model::write_parameters $parameters $figures $curves $osc_edges

    # MODEL
    # From both power-up states of REFD. The tb_lock run tells which one its transistors took.
    set program [::model::compile [file join $folder model]]
    foreach state {0 1} {
        set model_runs($state) [::model::run $program $parameters +refd_start=$state]
    }
} message]

if {$with_lock} {
    if {$status} {
        catch {exec kill [pid $lock_pipe]}
    }
    set lock_status [catch {close $lock_pipe} lock_message]
}
if {$status} {
    puts stderr "model bench: $message"
    exit 1
}

puts [format "L = %.4f" [dict get $model_runs(0) L]]
foreach state {0 1} {
    puts [format "model_lock_time_refd${state}_us = %.3f" [dict get $model_runs($state) lock_time_us]]
    puts [format "model_locked_error_refd${state}_pct = %.4f" [dict get $model_runs($state) locked_error_pct]]
}
puts [format "K_v_per_us = %.4f" [dict get $figures k_v_per_us]]
puts [format "kv_mhz_per_v = %.4f" [dict get $figures kv_mhz_per_v]]
puts [format "gm_us = %.4f" [dict get $figures gm_us]]
puts [format "i_tail_na = %.2f" [dict get $figures i_tail_na]]
puts [format "c_h_pf = %.4f" [dict get $figures c_h_pf]]
puts [format "preset_v = %.4f" [dict get $figures preset_v]]
if {!$with_lock} {
    puts "parameters in $parameters"
    exit 0
}

# TRANSISTORS AGAINST THE MODEL
if {$lock_status} {
    puts stderr "model bench: tb_lock failed: $lock_message, see [file join $lock_folder run.log]"
    exit 1
}
if {[catch {exec env SIGNOFF_DIR=$lock_folder SIGNOFF_VDD=$env(SIGNOFF_VDD) \
        tclsh [file join $root meas lock_figures.tcl] 2>@1} lock_output]} {
    puts stderr "model bench: the tb_lock figures failed: $lock_output"
    exit 1
}
write_file [file join $lock_folder figures.log] "$lock_output\n"
if {![regexp -line {^lock_time_us = (\S+)$} $lock_output -> transistor_time] ||
    ![string is double -strict $transistor_time] || $transistor_time <= 0} {
    puts stderr "model bench: tb_lock gave no lock time: $lock_output"
    exit 1
}
regexp -line {^locked_error_pct = (\S+)$} $lock_output -> transistor_error
if {[catch {run_log_figure [file join $lock_folder run.log] refd_start} refd_start]
        || ($refd_start != 0 && $refd_start != 1)} {
    puts stderr "model bench: tb_lock gave no power-up state of REFD: $refd_start"
    exit 1
}
set refd_start [expr {$refd_start == 1 ? 1 : 0}]
set model_figures $model_runs($refd_start)
set model_time [dict get $model_figures lock_time_us]
puts "refd_start = $refd_start"
puts [format "model_lock_time_us = %.3f" $model_time]
puts [format "model_locked_error_pct = %.4f" [dict get $model_figures locked_error_pct]]
puts [format "model_first_error_pct = %.3f" [dict get $model_figures first_error_pct]]
puts [format "transistor_lock_time_us = %.3f" $transistor_time]
if {[info exists transistor_error]} {
    puts [format "transistor_locked_error_pct = %.4f" $transistor_error]
}
puts [format "agreement_pct = %.2f" [expr {100.0 * abs($model_time - $transistor_time) / $transistor_time}]]
