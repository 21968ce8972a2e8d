set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas clock.tcl]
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

# TB_LOCK OF THE WHOLE CIRCUIT
# It runs in the background beside the block runs. The deck is tb_lock's own, with the top level and
# the sequencer's bridges read in, ROOT set, loop_en saved, and its end moved to lock_span_us after the
# first reference edge. That span holds the worst lock time seen at any corner (24.9 us at ss_cold)
# with 10 us of locked periods after it, which the bench checks.
set lock_span_us 36.5
set locked_periods_us 10.0

proc lock_deck {} {
    global root lock_span_us
    set lines [split [read_file [file join $root tb tb_lock.spice]] "\n"]
    set body {}
    set start_us ""
    set saved 0
    set written 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include \$ROOT/(\S+)$} $line -> path]} {
            lappend body [string map [list {$ROOT} $root] [read_file [file join $root $path]]]
            continue
        }
        if {[regexp {^\.param .*\mtstart=([0-9.]+)u\M} $line -> start_us]} {
            if {![regsub {\mtend=\S+} $line "tend=[expr {$start_us + $lock_span_us}]u" line]} {
                error "tb/tb_lock.spice sets tstart but no tend on its .param line"
            }
        }
        if {[regexp {^save } $line]} {
            append line " v(xdut.loop_en)"
            set saved 1
        }
        if {$line eq ".endc"} {
            lappend body "let enable = v(xdut.loop_en)" "wrdata enable_wave.txt enable"
            set written 1
        }
        lappend body [string map [list {$ROOT} $root] $line]
    }
    if {$start_us eq "" || !$saved || !$written} {
        error "tb/tb_lock.spice has no tstart and tend, save line or .endc that the model bench can follow"
    }
    return [list $start_us [deck_text "tb_lock of the whole circuit, for the model bench" [join $body "\n"]]]
}

if {$with_lock} {
    set lock_folder [deck_folder tb_lock]
    lassign [lock_deck] lock_start_us lock_text
    write_file [file join $lock_folder run.sp] $lock_text
    set lock_pipe [open "|nice -n 10 [ngspice_command $lock_folder]" r]
    puts "tb_lock started in $lock_folder"
}

# BLOCK RUNS
set status [catch {
    set tvc_log [run_block block_tvc "tvc_source and cap_quad C1 ramp for the model"]
    set int_log [run_block block_int "ifdd_int transconductor against common mode, hold capacitor and preset for the model"]
    set share_log [run_block block_share "plates of the quad with their switches and the integrator's pair, for the model"]
    set vco_log [run_block block_vco "vco table and tuning lag for the model"]

    set blocks [::model::block_figures $tvc_log $int_log $share_log $vco_log]
    set figures [dict get $blocks figures]
    set curves [dict get $blocks curves]
    set parameters [file join $folder model_parameters.txt]
    ::model::write_parameters $parameters $figures $curves

    # MODEL
    # Over the same reference burst as the tb_lock run.
    set program [::model::compile [file join $folder model]]
    set model_figures [::model::run $program $parameters +burst_us=[expr {$lock_span_us + 0.5}]]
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

foreach name {L L_low L_high gm_us i_tail_na beta} {
    puts [format "%s = %.4f" $name [dict get $model_figures $name]]
}
puts [format "K_v_per_us = %.4f" [dict get $figures k_v_per_us]]
puts [format "kv_mhz_per_v = %.4f" [dict get $figures kv_mhz_per_v]]
puts [format "vco_lag_us = %.4f" [dict get $figures vco_lag_us]]
puts [format "c_h_pf = %.4f" [dict get $figures c_h_pf]]
puts [format "preset_v = %.4f" [dict get $figures preset_v]]
puts [format "model_lock_time_us = %.3f" [dict get $model_figures lock_time_us]]
puts [format "model_lock_time_enable_us = %.3f" [dict get $model_figures lock_time_enable_us]]
puts [format "model_locked_error_pct = %.4f" [dict get $model_figures locked_error_pct]]
puts [format "model_first_error_pct = %.3f" [dict get $model_figures first_error_pct]]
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

# The lock time is shown once 10 us of periods within 1% follow it.
if {$transistor_time > $lock_span_us - $locked_periods_us} {
    puts stderr "model bench: tb_lock's lock time of $transistor_time us leaves less than $locked_periods_us us of its run to show it"
    exit 1
}

# LOCK TIME FROM LOOP_EN
# The first reference edge and loop_en's rise, both at half the supply.
if {[catch {
    set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]
    set waves [::clock_meas::read_waves [file join $lock_folder lock_wave.txt]]
    set enable_waves [::clock_meas::read_waves [file join $lock_folder enable_wave.txt]]
    set first_reference [lindex [::clock_meas::rising_edges [dict get $waves time] [dict get $waves ref] $threshold] 0]
    set enable_rise [lindex [::clock_meas::rising_edges [dict get $enable_waves time] [dict get $enable_waves enable] $threshold] 0]
    if {$first_reference eq "" || $enable_rise eq ""} {
        error "no first reference edge or no rise of loop_en"
    }
} enable_message]} {
    puts stderr "model bench: $enable_message"
    exit 1
}
set transistor_enable_time [expr {$transistor_time - ($enable_rise - $first_reference) * 1e6}]
puts [format "transistor_lock_time_us = %.3f" $transistor_time]
puts [format "transistor_lock_time_enable_us = %.3f" $transistor_enable_time]
puts [format "transistor_enable_us = %.3f" [expr {($enable_rise - $first_reference) * 1e6}]]
puts [format "model_enable_us = %.3f" [dict get $model_figures enable_us]]
if {[regexp -line {^locked_error_pct = (\S+)$} $lock_output -> transistor_error]} {
    puts "transistor_locked_error_pct = $transistor_error"
}
set model_time [dict get $model_figures lock_time_us]
puts [format "agreement_enable_pct = %.2f" [expr {100.0 * abs([dict get $model_figures lock_time_enable_us] - $transistor_enable_time) / $transistor_enable_time}]]
puts [format "agreement_pct = %.2f" [expr {100.0 * abs($model_time - $transistor_time) / $transistor_time}]]
