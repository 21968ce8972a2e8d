# Run from the project's root: tclsh tests/sequencer/seq_bench.tcl
set root [pwd]
source [file join $root tests sequencer bench_log.tcl]

if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build sequencer bench]
}
file mkdir $work

# Build and run one bench in Icarus; its log lands in the work folder.
proc simulate {name bench} {
    global root work
    set image [file join $work $name.vvp]
    set log [file join $work $name.log]
    file delete $image $log
    if {[catch {
        exec iverilog -g2012 -Wall -Wno-timescale -o $image [file join $root tests sequencer $bench] \
            [file join $root rtl sequencer.sv] >[file join $work $name.build.log] 2>@1
    }]} {
        puts stderr "iverilog failed on $bench, see [file join $work $name.build.log]"
        exit 1
    }
    if {[catch {exec vvp -n $image >$log 2>@1}]} {
        puts stderr "the simulation of $bench failed, see $log"
        exit 1
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

set bench [simulate sequencer_tb sequencer_tb.sv]
set reset [simulate sequencer_reset_tb sequencer_reset_tb.sv]

# FIGURES
if {[catch {
    set failed [::bench_log::failed_cases $bench]
    set failures [::bench_log::count $bench failures]
    set unknown [::bench_log::count $reset unknown_outputs]
    if {[::bench_log::count $reset samples] == 0} {
        error "the reset test sampled no output"
    }
} message]} {
    puts stderr "seq_bench: $message"
    exit 1
}
foreach line [split $bench \n] {
    if {[string match "FAIL *" $line]} {
        puts $line
    }
}
if {[llength $failed] > 0} {
    puts "failing cases: [join $failed {, }]"
}
puts "failures = $failures"
puts "unknown_outputs = $unknown"
