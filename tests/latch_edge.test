package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# MEASUREMENT UNDER TEST
# The latch input block of tb_vco's control section, run as it stands on written waveforms.
proc latch_edge_block {} {
    set channel [open [file join $::root tb tb_vco.spice] r]
    set text [read $channel]
    close $channel
    set start [string first "  * LATCH INPUT EDGES" $text]
    set end [string first "  * POWER AND PHASES NEAR 1 MHZ" $text]
    if {$start < 0 || $end <= $start} {
        error "tb_vco.spice has no latch input block"
    }
    return [string range $text $start [expr {$end - 1}]]
}

# WRITTEN LATCH INPUTS
# One latch input at 1.2 V with a linear fall and rise, each given by its 10 to 90% time, and
# optional dips before the fall as the other input's flip leaves them.
proc latch_input {fall fall_ns rise rise_ns {dips {}} {floor 0.0}} {
    set points {0 1.2}
    foreach dip $dips {
        lappend points [expr {$dip - 0.1e-9}] 1.2 $dip 1.0 [expr {$dip + 0.3e-9}] 1.2
    }
    set fall_span [expr {$fall_ns * 1e-9 / 0.8}]
    set rise_span [expr {$rise_ns * 1e-9 / 0.8}]
    lappend points $fall 1.2 [expr {$fall + $fall_span}] $floor \
        $rise $floor [expr {$rise + $rise_span}] 1.2 1e-6 1.2
    return "pwl([join $points { }])"
}

proc run_block {rn sn} {
    set folder [makeDirectory latch_edge_run]
    set deck [file join $folder deck.spice]
    set channel [open $deck w]
    puts $channel "latch edge block on written inputs"
    puts $channel ".subckt latch_inputs"
    puts $channel "vrn rn 0 $rn"
    puts $channel "vsn sn 0 $sn"
    puts $channel ".ends"
    puts $channel "xdut latch_inputs"
    puts $channel ".control"
    puts $channel "tran 0.1n 1u 0 1n"
    puts $channel "let supply = 1.2"
    puts $channel "let level_high = 0.9 * supply"
    puts $channel "let level_low = 0.1 * supply"
    puts $channel "let latch_edge = 0"
    puts $channel "let vh_now = 0.5"
    puts $channel "let t_first = 100n"
    puts $channel "let k = 0"
    puts $channel [latch_edge_block]
    puts $channel "let latch_edge_ns = latch_edge * 1e9"
    puts $channel {echo "latch_edge_ns = $&latch_edge_ns"}
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set code [catch {exec ngspice -b $deck 2>@1} output]
    set value ""
    regexp -line {^latch_edge_ns = (\S+)} $output -> value
    return [list $code $value]
}

proc close_to {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# KNOWN ANSWERS
test fall_is_worst {a 2 ns fall among 0.8 ns edges reads 2 ns} -body {
    lassign [run_block [latch_input 300e-9 2.0 310e-9 0.8] [latch_input 600e-9 0.8 610e-9 0.8]] code value
    list $code [close_to $value 2.0 0.01]
} -result {0 1}

test rise_is_worst {a 4 ns rise reads 4 ns, not its fall} -body {
    lassign [run_block [latch_input 300e-9 0.8 310e-9 4.0] [latch_input 600e-9 0.8 610e-9 0.8]] code value
    list $code [close_to $value 4.0 0.01]
} -result {0 1}

test worst_both_orders {the slower input wins whichever it is} -body {
    lassign [run_block [latch_input 300e-9 3.0 310e-9 0.8] [latch_input 600e-9 1.5 610e-9 0.8]] code first
    lassign [run_block [latch_input 300e-9 1.5 310e-9 0.8] [latch_input 600e-9 3.0 610e-9 0.8]] code second
    list [close_to $first 3.0 0.01] [close_to $second 3.0 0.01]
} -result {1 1}

test dip_is_no_edge {a dip to 1.0 V before the fall leaves the fall time} -body {
    lassign [run_block [latch_input 300e-9 0.8 310e-9 0.8] [latch_input 600e-9 1.2 610e-9 0.8 {300.5e-9 450e-9}]] code value
    list $code [close_to $value 1.2 0.01]
} -result {0 1}

test edge_at_window_start {a 4 ns edge across the first osc edge is skipped for the next} -body {
    set sn "pwl(0 1.2 98e-9 1.2 103e-9 0 106e-9 0 107.25e-9 1.2 600e-9 1.2 602.5e-9 0 610e-9 0 611.25e-9 1.2 1e-6 1.2)"
    lassign [run_block [latch_input 300e-9 0.8 310e-9 0.8] $sn] code value
    list $code [close_to $value 2.0 0.01]
} -result {0 1}

# MISSING AND GARBLED INPUT
test missing_edge_fails {an input that never falls gives no figure} -body {
    lassign [run_block [latch_input 300e-9 0.8 310e-9 0.8] "dc 1.2"] code value
    list [expr {$code != 0}] $value
} -result {1 {}}

test runt_fails {an input that falls only to mid-rail gives no figure} -body {
    lassign [run_block [latch_input 300e-9 0.8 310e-9 0.8 {} 0.6] [latch_input 600e-9 0.8 610e-9 0.8]] code value
    list [expr {$code != 0}] $value
} -result {1 {}}

cleanupTests
